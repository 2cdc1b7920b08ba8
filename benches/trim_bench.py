"""Trim bench at one sample"""

import math
import re
import subprocess
import sys
from pathlib import Path

# Keep bytecode caches out of the project tree, since signoff runs this from the root.
sys.dont_write_bytecode = True
ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from kowtrim import ngspice, sparam, trim  # noqa: E402

RESET_CODE = 8
TARGET_IDD = 13.3e-3
TARGET_FREQUENCY = 1.8e9
SWEEP = "lin 181 1.4e9 2.3e9"

# The tester trims each part once, at these, and the part keeps its codes at every supply and temperature
TESTER_VDD = 1.2
TESTER_TEMP = 27

# The source and the load are port sources, whose own 50 ohm stands in every analysis, so that the S-parameter
# runs and the transients see exactly the same instance lines.
CIRCUIT = """\
* 50 ohm source and load
vsrc rfin 0 dc 0 ac 1 portnum 1 z0 50
xdut rfin rfout vdd 0 iref en ct3 ct2 ct1 ct0 it3 it2 it1 it0 lsgnd kowtrim_lna
vload rfout 0 dc 0 ac 0 portnum 2 z0 50
"""

# Every ngspice run's output is read by the command benches' shared reader
BenchError = ngspice.RunError


def report(message):
    print(f"trim_bench: {message}", file=sys.stderr, flush=True)


# ngspice runs

def set_codes(ctrim, itrim, pins_start):
    return [
        f"alterparam ctrim = {ctrim}",
        f"alterparam itrim = {itrim}",
        f"alterparam pins_start = {pins_start}",
        "reset",
    ]


def supply_transient(ctrim, itrim):
    # Start disabled and raise EN at 10 ns, so that no operating point search is needed
    return set_codes(ctrim, itrim, 0) + [
        "tran 1n 1u 0 1n",
        "let idd = -vdd#branch",
        "meas tran idd_avg avg idd from=900n to=1u",
        'echo "result idd_avg = $&idd_avg"',
    ]


def operating_point(ctrim, itrim):
    # Set every pin at its final level, so that an operating point that falls back to a transient still finds
    # the chip enabled
    return set_codes(ctrim, itrim, 1) + [
        "op",
        "let idd_op = -vdd#branch*1000",
        'echo "result idd_op_ma = $&idd_op"',
    ]


def input_sweep(resonance):
    lines = [
        f"ac {SWEEP}",
        "let zin = v(rfin)/(-vsrc#branch)",
        "let reactance = imag(zin)",
        "let reflection = db((zin-50)/(zin+50))",
        f"meas ac s11 find reflection at={TARGET_FREQUENCY:g}",
        'echo "result s11_db = $&s11"',
    ]
    if resonance:
        lines += ["meas ac f_res when reactance=0 rise=1", 'echo "result f_res = $&f_res"']
    return lines


def s_parameters(name):
    return ["let Rbase = 50", f"sp {SWEEP}", "let Rbase = 50", f"wrs2p {name}"]


def read_results(name, done, log):
    return ngspice.read_results(name, done, log, report)


def single(results, name, run):
    values = results.get(name, [])
    if len(values) != 1:
        raise BenchError(f"ngspice run {run} printed {len(values)} values of {name} where one was expected")
    return values[0]


def add_code_line(path, ctrim, itrim):
    """Write the tester's code line after the comment lines that open the file."""
    lines = path.read_text().splitlines()
    opening = next((k for k, line in enumerate(lines) if not line.startswith("!")), len(lines))
    lines.insert(opening, f"! CTRIM {ctrim} ITRIM {itrim}")
    path.write_text("\n".join(lines) + "\n")


class Sample:
    """The ngspice runs of one sample, in its run folder."""

    def __init__(self, folder, header, netlist):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.operating_currents = []

    def run(self, name, control):
        title = f"kowtrim_lna trim bench, run {name}"
        control = ["save vdd#branch v(rfin) vsrc#branch", *control]
        text = ngspice.deck(title, self.header, self.netlist, CIRCUIT, control)
        return ngspice.run(self.folder, f"trim_{name}", text, report)

    def reset_codes(self):
        control = supply_transient(RESET_CODE, RESET_CODE) + operating_point(RESET_CODE, RESET_CODE)
        results = self.run("reset", control + input_sweep(resonance=False))
        self.operating_currents.append(single(results, "idd_op_ma", "reset"))
        return single(results, "idd_avg", "reset"), single(results, "s11_db", "reset")

    def tester_file(self, ctrim, itrim):
        """Measure S-parameters at the codes and write them as the tester does."""
        name = f"c{ctrim}_i{itrim}"
        path = self.folder / f"trim_{name}.s2p"
        path.unlink(missing_ok=True)
        results = self.run(name, operating_point(ctrim, itrim) + s_parameters(path.name))
        self.operating_currents.append(single(results, "idd_op_ma", name))
        if not path.is_file():
            raise BenchError(f"ngspice run {name} wrote no {path.name}")
        add_code_line(path, ctrim, itrim)
        return path

    def trimmed_codes(self, ctrim, itrim):
        control = supply_transient(ctrim, itrim) + operating_point(ctrim, itrim)
        results = self.run("trimmed", control + input_sweep(resonance=True))
        self.operating_currents.append(single(results, "idd_op_ma", "trimmed"))
        return tuple(single(results, figure, "trimmed") for figure in ("idd_avg", "s11_db", "f_res"))

    def supply_current(self, name, ctrim, itrim):
        results = self.run(name, supply_transient(ctrim, itrim))
        return single(results, "idd_avg", name)

    def static_current(self, name, ctrim, itrim):
        """The supply current of the operating point, as a tester reads it at rest."""
        results = self.run(name, operating_point(ctrim, itrim))
        current = single(results, "idd_op_ma", name)
        self.operating_currents.append(current)
        return current * 1e-3


def tester_header(header, folder):
    """Write the corner's header at the tester's supply and temperature, keeping its process, passives and seed."""
    text = header.read_text()
    for pattern, line in ((r"^\.temp[ \t]+\S+[ \t]*$", f".temp {TESTER_TEMP}"),
                          (r"^\.param[ \t]+vdd[ \t]*=[ \t]*\S+[ \t]*$", f".param vdd={TESTER_VDD}")):
        text, count = re.subn(pattern, line, text, flags=re.MULTILINE)
        if count != 1:
            raise BenchError(f"{header} holds {count} lines like '{line}' where one was expected")
    path = folder / "header_tester.spice"
    path.write_text(text)
    return path


# Trim procedure

def trim_step(*arguments, may_ask=False):
    """Run one step of python3 -m kowtrim.trim and return its figures."""
    command = [sys.executable, "-m", "kowtrim.trim", *map(str, arguments)]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    for line in done.stderr.splitlines():
        report(f"  {line}")
    asked = may_ask and done.returncode == trim.ASKS_FOR_A_CODE
    if done.returncode != 0 and not asked:
        raise BenchError(f"the {arguments[0]} step exited with {done.returncode}")

    figures = {}
    for line in done.stdout.splitlines():
        name, separator, value = line.partition("=")
        try:
            figures[name.strip()] = float(value) if separator else math.nan
        except ValueError:
            figures[name.strip()] = math.nan
        if not math.isfinite(figures[name.strip()]):
            raise BenchError(f"the {arguments[0]} step printed '{line}'")
    return figures


def whole_code(figures, name):
    value = figures.get(name)
    if value is None or value != round(value):
        raise BenchError(f"the trim step gave {name} = {value}")
    return int(value)


def trim_bias(idd_reset, measure):
    """Run the bias step on the reset code's current, and again on both points once measure(code) reads the first
    code found, as the procedure says."""
    reset_point = f"{RESET_CODE}={idd_reset:.9g}"
    bias = trim_step("bias", "--idd", reset_point, "--target", f"{TARGET_IDD:g}")
    itrim = whole_code(bias, "itrim_code")
    report(f"bias step on one point: ITRIM {itrim}, saturated {whole_code(bias, 'saturated')}")

    # Measure the code found and take the step from both points
    if itrim != RESET_CODE:
        idd_first = measure(itrim)
        report(f"ITRIM {itrim}: supply current {idd_first * 1e3:.4f} mA")
        first_point = f"{itrim}={idd_first:.9g}"
        bias = trim_step("bias", "--idd", reset_point, "--idd", first_point, "--target", f"{TARGET_IDD:g}")
        itrim = whole_code(bias, "itrim_code")
        report(f"bias step on two points: ITRIM {itrim}, saturated {whole_code(bias, 'saturated')}")
    return itrim


def trim_match(sample, itrim, files):
    """Run the match step on the files {CTRIM: path}, and measure a third code when two files leave it open."""
    arguments = ["match", "--itrim", itrim]
    for code, path in files.items():
        arguments += ["--s2p", f"{code}={path}"]
    match = trim_step(*arguments, may_ask=len(files) == 2)
    if "measure_ctrim" not in match:
        return match

    # Measure the code that the step asks for and run it again on all three files
    third = whole_code(match, "measure_ctrim")
    report(f"match step asks for CTRIM {third} as well")
    return trim_match(sample, itrim, {**files, third: sample.tester_file(third, itrim)})


# Bench

def trim_sample(sample):
    # Measure the reset codes
    idd_reset, s11_untrim = sample.reset_codes()
    report(f"reset codes: supply current {idd_reset * 1e3:.4f} mA, S11 {s11_untrim:.2f} dB")

    # Trim the bias first, because the bias moves the gate's capacitance
    itrim = trim_bias(idd_reset, lambda code: sample.supply_current("bias", RESET_CODE, code))

    # Measure at CTRIM 8 and four codes to the side that its resonance points to
    reset_file = sample.tester_file(RESET_CODE, itrim)
    resonance = sparam.input_resonance(sparam.read_two_port(reset_file), near=TARGET_FREQUENCY)
    other = RESET_CODE + 4 if resonance > TARGET_FREQUENCY else RESET_CODE - 4
    report(f"resonance {resonance / 1e6:.1f} MHz at CTRIM {RESET_CODE}, so the second file is at CTRIM {other}")
    other_file = sample.tester_file(other, itrim)

    # Trim the capacitor code at the trimmed bias
    match = trim_match(sample, itrim, {RESET_CODE: reset_file, other: other_file})
    ctrim = whole_code(match, "ctrim_code")
    saturated = whole_code(match, "saturated")
    report(f"match step: CTRIM {ctrim}, predicted {match.get('f_res_mhz', math.nan):.1f} MHz, saturated {saturated}")

    # Check at the codes returned
    idd_trim, s11_trim, f_trim = sample.trimmed_codes(ctrim, itrim)
    report(f"trimmed: supply current {idd_trim * 1e3:.4f} mA, resonance {f_trim / 1e6:.2f} MHz, S11 {s11_trim:.2f} dB")

    # Measure the reset codes again in a run of their own, which must see the same chip
    idd_repeat = sample.supply_current("repeat", RESET_CODE, RESET_CODE)
    report(f"reset codes again: supply current {idd_repeat * 1e3:.4f} mA")

    return {
        "s11_untrim_db": s11_untrim,
        "s11_trim_db": s11_trim,
        "f_res_error_pct": (f_trim / TARGET_FREQUENCY - 1) * 100,
        "bias_error_pct": (idd_trim / TARGET_IDD - 1) * 100,
        "repeat_idd_delta_pct": (idd_repeat / idd_reset - 1) * 100,
        "ctrim_code": ctrim,
        "itrim_code": itrim,
    }


def held_bias(tester, part):
    """Trim the bias on the tester, then read the part's supply current at its own corner with that code held."""
    # Trim at the tester's supply and temperature
    idd_reset = tester.static_current("tester_reset", RESET_CODE, RESET_CODE)
    report(f"tester at {TESTER_VDD} V and {TESTER_TEMP} C: {idd_reset * 1e3:.4f} mA at ITRIM {RESET_CODE}")
    itrim = trim_bias(idd_reset, lambda code: tester.static_current("tester_bias", RESET_CODE, code))
    idd_tester = tester.static_current("tester_trimmed", RESET_CODE, itrim)

    # Hold the code at the corner's own supply and temperature
    idd_held = part.static_current("held", RESET_CODE, itrim)
    report(f"ITRIM {itrim} held: {idd_tester * 1e3:.4f} mA on the tester, {idd_held * 1e3:.4f} mA at the corner")
    return {
        "bias_held_error_pct": (idd_held / TARGET_IDD - 1) * 100,
        "tester_bias_error_pct": (idd_tester / TARGET_IDD - 1) * 100,
        "itrim_held_code": itrim,
    }


def main():
    held = sys.argv[1:] == ["--held"]
    if sys.argv[1:] and not held:
        report(f"unknown arguments {' '.join(sys.argv[1:])}; the bench takes none, or --held")
        return 2
    try:
        folder, header, netlist = ngspice.environment()
        sample = Sample(folder, header, netlist)
        if held:
            tester = Sample(folder, tester_header(header, folder), netlist)
            figures = held_bias(tester, sample)
            sample.operating_currents[:0] = tester.operating_currents
        else:
            figures = trim_sample(sample)
    except (BenchError, OSError, sparam.TouchstoneError, sparam.ResonanceError) as error:
        report(f"failed: {error}")
        return 1

    ngspice.print_figures(figures, sample.operating_currents)
    return 0


if __name__ == "__main__":
    sys.exit(main())
