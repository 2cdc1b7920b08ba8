"""Synthetic tester files for the trim tests"""

import argparse
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

# Keep bytecode caches out of the project tree, since this runs as a script too.
sys.dont_write_bytecode = True
sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

from kowtrim.trim import FIRST_CODE, FIXED_UNITS, LAST_CODE, OFF_COUPLING, OFF_SHUNT  # noqa: E402

HERE = Path(__file__).resolve().parent
Z0 = 50.0
TARGET = 1.8e9
GRID = np.linspace(1.4e9, 2.3e9, 181)
STAMP = "! Written by tests/cases/trim_cases.py, which writes every trim_ case; run it again rather than edit this file"

# Stage 2 as seen from the input, the same on every chip
S21 = 5.0 * np.exp(-2j)
S12 = 0.02 * np.exp(0.5j)
S22 = 0.2 * np.exp(-1j)


@dataclass(frozen=True)
class Chip:
    """A series RLC input with the bank and the gate in series, a lossy inductor, and a lossy pad in shunt."""

    name: str
    unit: float
    gate: float
    inductance: float
    itrim: int
    codes: tuple
    coupling: float = OFF_COUPLING
    shunt: float = OFF_SHUNT
    resistance: float = 50.0
    inductor_q: float = 10.0
    pad_capacitance: float = 0.15e-12
    pad_resistance: float = 5.0

    # The code, whole or between two, at which the inductance puts the crossing of Im(Zin) at 1.8 GHz
    position: float = None

    def capacitance(self, code):
        """The bank of unit cells in series with the gate, each off cell a coupling and a shunt at G."""
        off_cells = LAST_CODE - min(max(code, FIRST_CODE), LAST_CODE)
        series = self.unit * (FIXED_UNITS + code + self.coupling * off_cells)
        shunt = self.unit * self.shunt * off_cells
        return 1 / (1 / series + 1 / (self.gate + shunt))

    def input_impedance(self, frequency, code):
        omega = 2 * np.pi * np.asarray(frequency, dtype=float)
        series = (
            self.resistance
            + omega * self.inductance / self.inductor_q
            + 1j * (omega * self.inductance - 1 / (omega * self.capacitance(code)))
        )
        pad = self.pad_resistance + 1 / (1j * omega * self.pad_capacitance)
        return series * pad / (series + pad)

    def file_name(self, code):
        return f"trim_{self.name}_c{code}_i{self.itrim}.s2p"


def tuned(name, unit, gate, position, itrim, codes, **cell):
    """A chip whose input crosses from capacitive to inductive at 1.8 GHz at the code position, whole or between two."""
    chip = Chip(name, unit, gate, 1.0, itrim, codes, position=position, **cell)

    # Start from the bank and the gate alone
    alone = 1 / ((2 * np.pi * TARGET) ** 2 * chip.capacitance(position))

    # Take the pad and the losses in
    def reactance(inductance):
        return replace(chip, inductance=inductance).input_impedance(TARGET, position).imag

    return replace(chip, inductance=brentq(reactance, alone / 2, alone * 2, xtol=1e-24))


# The drawn cell's bit node, 6.5 fF to VSS and 5.6 fF to LNA_IN beside its 110 fF MIM, seen from G as a coupling and a
# shunt in units of the MIM
CELL_MIM = 110e-15
BIT_TO_VSS = 6.5e-15
BIT_TO_INPUT = 5.6e-15
DRAWN_CELL = {
    "coupling": BIT_TO_INPUT / (CELL_MIM + BIT_TO_VSS + BIT_TO_INPUT),
    "shunt": BIT_TO_VSS / (CELL_MIM + BIT_TO_VSS + BIT_TO_INPUT),
}

# The match step's own fit finds these chips' units at 79 to 88 fF and gates at 0.90 to 0.92 pF, since it takes
# in the pad, as it finds 76 to 88 fF and 0.89 to 0.93 pF on the extracted core, so the resonance falls at every code
# as the drawn bank's does. The inductance puts 1.8 GHz at the code that each name says, typical near the reset code
# and high near 11, and a position between two codes counts that part of a cell as on. The shunt chip holds the
# drawn cell in place of the law's rounded constants, and 1.8 GHz lies so near the middle of its step from code 1 to
# code 2 that the off cells' shunt moves the choice.
CHIPS = {
    chip.name: chip
    for chip in (
        tuned("typical", unit=85e-15, gate=0.88e-12, position=6.8, itrim=8, codes=(4, 8, 12)),
        tuned("high", unit=80e-15, gate=0.87e-12, position=10.8, itrim=11, codes=(8, 12)),
        tuned("beyond15", unit=86e-15, gate=0.89e-12, position=17, itrim=13, codes=(8, 12)),
        tuned("below0", unit=78e-15, gate=0.87e-12, position=-2, itrim=3, codes=(4, 8)),
        tuned("shunt", unit=85e-15, gate=0.88e-12, position=1.545, itrim=8, codes=(2, 4, 8), **DRAWN_CELL),
    )
}


def touchstone(rows, code_line=True, ctrim=8, itrim=8, title="synthetic kowtrim_lna input"):
    """The text of a sweep in the form of ngspice's wrs2p, with the tester's code line."""
    lines = [STAMP, "!2-port S-parameter file", f"!Title: {title}"]
    if code_line:
        lines.append(f"! CTRIM {ctrim} ITRIM {itrim}")
    lines += [
        "# Hz S RI R 50",
        "!freq           ReS11          ImS11          ReS21          ImS21"
        "          ReS12          ImS12          ReS22          ImS22",
    ]
    lines += rows
    return "\n".join(lines) + "\n"


def rows(chip, code):
    s11 = (chip.input_impedance(GRID, code) - Z0) / (chip.input_impedance(GRID, code) + Z0)
    written = []
    for k, frequency in enumerate(GRID):
        values = [frequency]
        for term in (s11[k], S21, S12, S22):
            values += [term.real, term.imag]
        written.append(" " + "  ".join(f"{value: .6e}" for value in values) + "  ")
    return written


def cases():
    """{file name: text} of every case."""
    written = {}

    # Write each chip's sweeps
    for chip in CHIPS.values():
        for code in chip.codes:
            text = touchstone(rows(chip, code), ctrim=code, itrim=chip.itrim, title=f"synthetic chip {chip.name}")
            written[chip.file_name(code)] = text

    # Spoil the typical chip's sweeps
    good = rows(CHIPS["typical"], 8)
    written["trim_no_code_line.s2p"] = touchstone(good, code_line=False)
    written["trim_no_code_line_c4.s2p"] = touchstone(rows(CHIPS["typical"], 4), code_line=False)
    written["trim_bad_code_line.s2p"] = touchstone(good).replace("! CTRIM 8 ITRIM 8", "! CTRIM eight ITRIM 8")
    written["trim_two_code_lines.s2p"] = touchstone(good).replace("# Hz", "! CTRIM 4 ITRIM 8\n# Hz")
    written["trim_code_line_without_itrim.s2p"] = touchstone(good).replace("! CTRIM 8 ITRIM 8", "! CTRIM 8")
    written["trim_code_line_unknown_field.s2p"] = touchstone(good).replace("ITRIM 8", "ITRIM 8 GAIN 3")
    written["trim_code_line_field_twice.s2p"] = touchstone(good).replace("ITRIM 8", "ITRIM 8 ITRIM 8")
    written["trim_truncated.s2p"] = touchstone(good[:90] + [good[90][:60]])
    written["trim_not_a_number.s2p"] = touchstone(good[:40] + [good[40].replace("0e", "Oe", 1)] + good[41:])

    # Keep one port of the same sweep
    one_port = [" " + "  ".join(row.split()[:3]) for row in good]
    written["trim_one_port_data.s2p"] = touchstone(one_port)
    written["trim_one_port.s1p"] = touchstone(one_port).replace("!2-port", "!1-port")
    return written


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=Path, default=HERE, help="folder to write into, by default this one")
    arguments = parser.parse_args()
    for name, text in cases().items():
        (arguments.output / name).write_text(text)
        print(f"wrote {arguments.output / name}")


if __name__ == "__main__":
    main()
