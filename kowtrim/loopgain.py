"""Loop gain of the bias loops"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kowtrim import tables

MOS_MODELS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
MOS_TERMINALS = 4
REPLICA_FINGERS = 2
BIAS_CELL = "bias_dac"
CORE_CELL = "lna_core"

# The schematic's instance of bias_dac in lna_core, whose name the extracted netlist puts before its inner nets
BIAS_INSTANCE = "xbias"

# Columns of the sweep of T that the bench writes with wr_vecnames and wr_singlescale
SWEEP_HEADER = ("frequency", "loop_real", "loop_imag")

# Take T as positive real at the sweep's start when its phase lies within 10 degrees of zero
POSITIVE_REAL_DEGREES = 10.0


class NetlistError(ValueError):
    """A netlist in which a loop cannot be opened at its replica's gate."""


class LoopGainError(ValueError):
    """A loop gain sweep that gives no phase margin."""


@dataclass(frozen=True)
class Loop:
    """A bias loop: the net that drives the replica's gate, and the replica's drain in bias_dac."""

    name: str
    gate: str
    drain: str

    @property
    def opened(self):
        return f"{self.gate}_loop"


LOOPS = (Loop("1", "vb1", "z1"), Loop("3", "vb3", "x3"))


@dataclass(frozen=True)
class OpenedLoop:
    """A netlist with one loop opened. The nodes are named below lna_core's instance, as ngspice names them."""

    text: str
    form: str
    devices: tuple
    fingers: int
    feedback_node: str
    opened_node: str


@dataclass(frozen=True)
class Statement:
    first: int
    last: int
    text: str


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple
    statements: tuple


@dataclass(frozen=True)
class Element:
    """An X or M line: its name, its nodes, the model or subcircuit, and its parameters."""

    statement: Statement
    name: str
    nodes: tuple
    model: str
    parameters: dict


@dataclass(frozen=True)
class Margin:
    low_frequency_db: float
    unity_frequency: float
    phase_margin: float


# Netlist reading

def statements(lines):
    """Join continuation lines, and give each statement with the range of lines that it spans."""
    found = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not found:
                raise NetlistError(f"line {index + 1}: a continuation line with nothing to continue")
            last = found[-1]
            found[-1] = Statement(last.first, index, f"{last.text} {stripped[1:].strip()}")
            continue
        found.append(Statement(index, index, stripped))
    return found


def subcircuits(lines):
    """Every .subckt in the netlist, by its name in lower case."""
    found = {}
    current = None
    for statement in statements(lines):
        words = statement.text.lower().split()
        if words[0] == ".subckt":
            if current is not None:
                raise NetlistError(f"line {statement.first + 1}: .subckt {current[0]} has no .ends before this .subckt")
            if len(words) < 2:
                raise NetlistError(f"line {statement.first + 1}: a .subckt line without a name")
            current = (words[1], tuple(word for word in words[2:] if "=" not in word), [])
        elif words[0] == ".ends":
            if current is None:
                raise NetlistError(f"line {statement.first + 1}: .ends outside any .subckt")
            name, ports, body = current
            if name in found:
                raise NetlistError(f"line {statement.first + 1}: .subckt {name} is defined twice")
            found[name] = Subcircuit(name, ports, tuple(body))
            current = None
        elif current is not None:
            current[2].append(statement)
    if current is not None:
        raise NetlistError(f".subckt {current[0]} has no .ends")
    return found


def element(statement):
    """Split an X or M statement, or give None for any other kind."""
    if statement.text[0].lower() not in "xm":
        return None
    words = re.sub(r"\s*=\s*", "=", statement.text).split()
    count = next((k for k, word in enumerate(words) if "=" in word), len(words))
    positional = words[:count]
    where = f"line {statement.first + 1}"
    if len(positional) < 3:
        raise NetlistError(f"{where}: '{statement.text}' has no nodes and model")
    parameters = {}
    for word in words[count:]:
        key, _, value = word.partition("=")
        if not key or not value:
            raise NetlistError(f"{where}: parameter '{word}' of '{statement.text}' is not NAME=VALUE")
        parameters[key.lower()] = value
    model = positional[-1].lower()
    nodes = tuple(node.lower() for node in positional[1:-1])
    if model in MOS_MODELS and len(nodes) != MOS_TERMINALS:
        raise NetlistError(f"{where}: MOS {positional[0]} has {len(nodes)} terminals where it needs {MOS_TERMINALS}")
    return Element(statement, positional[0], nodes, model, parameters)


def elements(subcircuit):
    return [found for found in map(element, subcircuit.statements) if found is not None]


def whole_count(device, key):
    """A device's ng or m, 1 when it is not given."""
    text = device.parameters.get(key, "1")
    try:
        value = float(text)
    except ValueError:
        raise NetlistError(f"line {device.statement.first + 1}: {device.name} has {key}={text}, not a number") from None
    if value < 1 or value != round(value):
        raise NetlistError(f"line {device.statement.first + 1}: {device.name} has {key}={text}, not a whole count")
    return int(value)


# Netlist rewrite

def open_loop(text, loop):
    """Move the gate terminals of a loop's replica to a net of their own, and change nothing else."""
    lines = text.splitlines()
    cells = subcircuits(lines)
    every_element = [device for cell in cells.values() for device in elements(cell)]

    # Pick the form: the schematic holds bias_dac, the extracted core is flat
    if BIAS_CELL in cells:
        form, scope, drain = "schematic", cells[BIAS_CELL], loop.drain
    elif CORE_CELL in cells:
        form, scope, drain = "extracted", cells[CORE_CELL], f"{BIAS_INSTANCE}_{loop.drain}"
    else:
        raise NetlistError(f"the netlist holds neither .subckt {BIAS_CELL} nor .subckt {CORE_CELL}")
    scope_elements = elements(scope)

    # Refuse a name for the new net that the cell already uses
    name = re.compile(rf"(?<![\w.]){re.escape(loop.opened)}(?![\w.])", re.IGNORECASE)
    if loop.opened in scope.ports or any(name.search(statement.text) for statement in scope.statements):
        raise NetlistError(f".subckt {scope.name} already has a net {loop.opened}")

    # Find the replica's fingers by their gate and drain. Magic writes a MOS's diffusions in either order, so the
    # drain may stand in the source's place.
    replica = [
        device
        for device in scope_elements
        if device.model in MOS_MODELS and device.nodes[1] == loop.gate and drain in (device.nodes[0], device.nodes[2])
    ]
    fingers = sum(whole_count(device, "ng") * whole_count(device, "m") for device in replica)
    if fingers != REPLICA_FINGERS:
        names = ", ".join(device.name for device in replica) or "no device"
        raise NetlistError(
            f"loop {loop.name}: finger count {fingers} ({names}) in .subckt {scope.name} with gate {loop.gate} and "
            f"drain {drain}, where the replica has {REPLICA_FINGERS}"
        )

    # Rewrite the gate on each device's first line
    for device in replica:
        index = device.statement.first
        match = re.match(r"^(\s*\S+\s+\S+\s+)(\S+)(.*)$", lines[index])
        if match is None or match[2].lower() != loop.gate:
            raise NetlistError(f"line {index + 1}: the gate of {device.name} is not the third word of its first line")
        lines[index] = match[1] + loop.opened + match[3]

    # Name the nodes as ngspice does below lna_core's instance
    core_ports = cells[CORE_CELL].ports if CORE_CELL in cells else ()
    if form == "schematic":
        instance = bias_instance(every_element, cells)
        feedback = instance.nodes[scope.ports.index(loop.gate)] if loop.gate in scope.ports else None
        feedback_node = feedback if feedback is not None else f"{instance.name.lower()}.{loop.gate}"
        opened_node = f"{instance.name.lower()}.{loop.opened}"
    else:
        feedback, feedback_node, opened_node = loop.gate, loop.gate, loop.opened
    if feedback in core_ports:
        raise NetlistError(f"{feedback} is a port of .subckt {CORE_CELL}, so lna_core's instance has no node of that name")

    rewritten = "\n".join(lines) + ("\n" if text.endswith("\n") else "")
    return OpenedLoop(rewritten, form, tuple(device.name for device in replica), fingers, feedback_node, opened_node)


def bias_instance(every_element, cells):
    """The one instance of bias_dac, which must sit in lna_core."""
    instances = [device for device in every_element if device.model == BIAS_CELL]
    if len(instances) != 1:
        raise NetlistError(f"{len(instances)} instances of {BIAS_CELL} where one was expected")
    instance = instances[0]
    if CORE_CELL not in cells or instance not in elements(cells[CORE_CELL]):
        raise NetlistError(f"the instance {instance.name} of {BIAS_CELL} is not in .subckt {CORE_CELL}")
    if len(instance.nodes) != len(cells[BIAS_CELL].ports):
        raise NetlistError(f"{instance.name} has {len(instance.nodes)} nodes where {BIAS_CELL} has "
                           f"{len(cells[BIAS_CELL].ports)} ports")
    return instance


# Loop gain

def read_loop_gain(path):
    """Read the sweep of T that the bench writes: frequency, real part and imaginary part under their header."""
    try:
        table = tables.read_table(Path(path), SWEEP_HEADER)
    except tables.TableError as error:
        raise LoopGainError(str(error)) from None
    if len(table) < 2:
        raise LoopGainError(f"{path}: {len(table)} data rows where a sweep needs two or more")
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def margin(frequencies, gain):
    """Low-frequency gain, unity-gain frequency and phase margin at the first downward crossing of 0 dB."""
    frequencies = np.asarray(frequencies, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequencies.shape != gain.shape or len(frequencies) < 2:
        raise LoopGainError(f"{len(frequencies)} frequencies and {len(gain)} gains where two or more of each are needed")
    if frequencies[0] <= 0 or np.any(np.diff(frequencies) <= 0):
        raise LoopGainError("the frequencies are not positive and rising")

    # Check the sweep's start
    start_phase = math.degrees(np.angle(gain[0]))
    if gain[0].real <= 0 or abs(start_phase) > POSITIVE_REAL_DEGREES:
        raise LoopGainError(
            f"T is {gain[0].real:.4g}{gain[0].imag:+.4g}j at {frequencies[0]:.4g} Hz, not positive real: "
            f"a phase of {start_phase:.1f} degrees, where {POSITIVE_REAL_DEGREES:g} at most is taken as zero"
        )

    # Find the first downward crossing of 0 dB
    with np.errstate(divide="ignore"):
        magnitude = 20 * np.log10(np.abs(gain))
    if magnitude[0] < 0:
        raise LoopGainError(f"T is {magnitude[0]:.2f} dB at {frequencies[0]:.4g} Hz, below 0 dB from the start")
    falls = np.nonzero((magnitude[:-1] >= 0) & (magnitude[1:] < 0))[0]
    if len(falls) == 0:
        raise LoopGainError(f"T stays above 0 dB up to {frequencies[-1]:.4g} Hz")
    k = falls[0]

    # Interpolate in log frequency, with the phase unwrapped from the low-frequency end
    phase = np.degrees(np.unwrap(np.angle(gain)))
    fraction = magnitude[k] / (magnitude[k] - magnitude[k + 1])
    unity = frequencies[k] * (frequencies[k + 1] / frequencies[k]) ** fraction
    crossing_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    return Margin(float(magnitude[0]), float(unity), float(180.0 + crossing_phase))
