"""Capacitor bank law from a curves run"""

import argparse
import math
import sys
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
import skrf

from kowtrim import sparam, trim

CORNER = "tt_1v20_27c"
CODES = tuple(range(trim.FIRST_CODE, trim.LAST_CODE + 1))
RESET_CODE = 8
OUTPUT = Path(__file__).resolve().with_name("bank_law.py")
IMPEDANCE_HEADER = ["frequency", "zin_real", "zin_imag"]
RESONANCE_HEADER = ["ctrim", "f_res_hz"]
EXTRACTED = "* lna_core, extracted by Magic"
Z0 = 50.0

# The match step uses only the resonance of each fit and the mean inductance, so a resonance stands in for a fit
# with any inductance.
NOMINAL_INDUCTANCE = 12e-9


class LawError(ValueError):
    """A curves run that the bank law cannot be taken from."""


def report(message):
    print(f"bank_law: {message}", file=sys.stderr, flush=True)


# Curves run

def corner_folder(run, corner):
    folder = Path(run) / "spec" / "curves" / corner
    if not folder.is_dir():
        raise LawError(f"{folder}: no such folder, so {run} holds no curves run at {corner}")
    return folder


def read_table(path, header):
    """The rows of a table that ngspice wrote, as an array, once its header and every number are checked."""
    if not path.is_file():
        raise LawError(f"{path}: no such file")
    lines = [(number, line.split()) for number, line in enumerate(path.read_text().splitlines(), start=1)]
    lines = [(number, fields) for number, fields in lines if fields]
    if not lines or lines[0][1] != header:
        raise LawError(f"{path}: the first line does not read '{' '.join(header)}'")

    rows = []
    for number, fields in lines[1:]:
        if len(fields) != len(header):
            raise LawError(f"{path}: line {number}: {len(fields)} fields where the table has {len(header)}")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise LawError(f"{path}: line {number}: '{' '.join(fields)}' does not hold numbers only") from None
        if not all(math.isfinite(value) for value in row):
            raise LawError(f"{path}: line {number}: '{' '.join(fields)}' is not finite")
        rows.append(row)
    if not rows:
        raise LawError(f"{path}: no rows")
    return np.array(rows)


def impedance_network(path):
    """The input impedance that the curves bench wrote at one code, as a network for the series RLC fit."""
    rows = read_table(path, IMPEDANCE_HEADER)
    frequencies = rows[:, 0]
    if np.any(np.diff(frequencies) <= 0):
        raise LawError(f"{path}: the frequencies do not rise")
    impedance = rows[:, 1] + 1j * rows[:, 2]

    s = np.zeros((len(frequencies), 2, 2), dtype=complex)
    s[:, 0, 0] = (impedance - Z0) / (impedance + Z0)
    frequency = skrf.Frequency.from_f(frequencies, unit="hz")
    return skrf.Network(frequency=frequency, s=s, z0=Z0, name=str(path))


def fitted_resonances(folder):
    """The resonance of the series RLC fit at every code, {code: Hz}."""
    resonances = {}
    for code in CODES:
        fit = trim.fit_series_rlc(impedance_network(folder / f"zin_c{code}.txt"))
        report(
            f"CTRIM {code}: R {fit.resistance:.2f} ohm, L {fit.inductance * 1e9:.3f} nH, "
            f"C {fit.capacitance * 1e12:.4f} pF, resonance {fit.resonance / 1e6:.2f} MHz"
        )
        resonances[code] = fit.resonance
    return resonances


def simulated_resonances(folder):
    """The resonance at every code that the curves bench measured, {code: Hz}."""
    path = folder / "resonance_curve.txt"
    rows = read_table(path, RESONANCE_HEADER)
    resonances = {}
    for code, resonance in rows:
        if code != round(code) or int(code) in resonances:
            raise LawError(f"{path}: code {code:g} is not a whole code of its own")
        resonances[int(code)] = resonance
    if sorted(resonances) != list(CODES):
        raise LawError(f"{path}: codes {sorted(resonances)} where the bank has {CODES[0]} to {CODES[-1]}")
    return resonances


# Bank law

def departures(resonances):
    """The departure d(c) of every code from 12 + c units, from the resonances {code: Hz} at one bias."""
    if sorted(resonances) != list(CODES):
        raise LawError(f"resonances at codes {sorted(resonances)} where the law needs {CODES[0]} to {CODES[-1]}")
    codes = np.array(CODES)
    resonance = np.array([resonances[code] for code in CODES])
    if not np.all(np.isfinite(resonance) & (resonance > 0)):
        raise LawError("a resonance that is not a positive frequency")

    # Write 1/C = 1/(U B) + 1/Cg as w^2 = 1/(L U B) + 1/(L Cg), which leaves the inductance out
    elastance = (2 * math.pi * resonance) ** 2

    # Take U and Cg from the even law fitted to all codes, so that d(c) holds only the departure. Any other pair
    # gives the match step the same predictions, because 1/B then moves by a scale and an offset that its own fit
    # of U and Cg absorbs.
    even = 1 / (trim.FIXED_UNITS + codes)
    (slope, offset), *_ = np.linalg.lstsq(np.column_stack([even, np.ones(len(codes))]), elastance, rcond=None)
    if slope <= 0 or np.any(elastance <= offset):
        raise LawError("the resonances do not fall as the bank grows, so they hold no bank law")

    units = slope / (elastance - offset)
    return {code: float(units[k] - trim.FIXED_UNITS - code) for k, code in enumerate(CODES)}


def law_text(resonances, law, source):
    lines = [
        '"""Capacitor bank law"""',
        "",
        "# Generated by python3 -m kowtrim.derive_bank_law write, which writes every line of this file; run it again",
        "# rather than edit it.",
        *(f"# {line}" for line in source),
        "",
        "# Resonance of the series RLC fit to the input at each CTRIM code, ITRIM 8",
        "RESONANCE_HZ = {",
        *(f"    {code}: {resonances[code]:.1f}," for code in CODES),
        "}",
        "",
        "# Departure d(c) of each code from 12 + c units, B(c) = 12 + c + d(c)",
        "DEPARTURE = {",
        *(f"    {code}: {law[code]:+.4f}," for code in CODES),
        "}",
    ]
    return "\n".join(lines) + "\n"


def write_law(run, output):
    folder = corner_folder(run, CORNER)
    report(f"curves run {folder}")
    resonances = fitted_resonances(folder)
    law = departures(resonances)

    # Name the run in the file
    log = folder / "run.log"
    if not log.is_file():
        raise LawError(f"{log}: no such file, so the run is not known")
    cells = folder / "cells.spice"
    if not cells.is_file() or EXTRACTED not in cells.read_text().splitlines():
        raise LawError(f"{cells}: no line '{EXTRACTED}', so the run was not made on the extracted core")
    ended = datetime.fromtimestamp(log.stat().st_mtime, timezone.utc)
    source = [
        f"From the curves bench of sweeps/datasheet.toml at {CORNER} on the extracted core, run folder {run},",
        f"whose run.log was last written on {ended:%d %B %Y at %H:%M} UTC.",
    ]

    output.write_text(law_text(resonances, law, source))
    report(f"wrote {output}")
    print(f"{'CTRIM':>5} {'resonance MHz':>14} {'units B':>8} {'d':>8}")
    for code in CODES:
        units = trim.FIXED_UNITS + code + law[code]
        print(f"{code:>5} {resonances[code] / 1e6:>14.2f} {units:>8.4f} {law[code]:>+8.4f}")


# Check at the corners

def resonance_fit(resonance):
    capacitance = 1 / ((2 * math.pi * resonance) ** 2 * NOMINAL_INDUCTANCE)
    return trim.SeriesRLC(Z0, NOMINAL_INDUCTANCE, capacitance)


def check_corner(folder, frequency=trim.TARGET_FREQUENCY):
    """Feed the match step two codes of a curves run, as the trim bench picks them, and compare every code."""
    simulated = simulated_resonances(folder)
    other = RESET_CODE + 4 if simulated[RESET_CODE] > frequency else RESET_CODE - 4
    result = trim.trim_match({code: resonance_fit(simulated[code]) for code in (RESET_CODE, other)}, frequency)
    nearest = min(CODES, key=lambda code: abs(simulated[code] - frequency))

    print(f"{folder.name}: codes {RESET_CODE} and {other}")
    print(f"{'CTRIM':>5} {'predicted MHz':>14} {'simulated MHz':>14} {'difference':>10}")
    for code in CODES:
        predicted = result.match.resonance(code)
        print(f"{code:>5} {predicted / 1e6:>14.2f} {simulated[code] / 1e6:>14.2f} "
              f"{(predicted / simulated[code] - 1) * 100:>+9.3f}%")
    error = (simulated[result.code] / frequency - 1) * 100
    best = (simulated[nearest] / frequency - 1) * 100
    print(f"{folder.name}: the match step chooses CTRIM {result.code} ({error:+.3f}%), "
          f"the nearest code is {nearest} ({best:+.3f}%)")
    return result.code == nearest


def check_runs(run, corners):
    misses = []
    for corner in corners:
        if not check_corner(corner_folder(run, corner)):
            misses.append(corner)
    if misses:
        report(f"the match step misses the nearest code at {', '.join(misses)}")
        return False
    report(f"the match step chooses the nearest code at all {len(corners)} corners")
    return True


# Command line

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m kowtrim.derive_bank_law", description=__doc__)
    steps = parser.add_subparsers(dest="step", required=True)
    write = steps.add_parser("write", help=f"write the bank law from the zin_c*.txt files of a curves run at {CORNER}")
    write.add_argument("run", type=Path, help="folder of the curves run")
    write.add_argument("--output", type=Path, default=OUTPUT, help="file to write, by default kowtrim/bank_law.py")
    check = steps.add_parser("check", help="check the match step on the resonance_curve.txt files of a curves run")
    check.add_argument("run", type=Path, help="folder of the curves run")
    check.add_argument("--corner", action="append", required=True, metavar="NAME", help="corner to check")
    arguments = parser.parse_args(argv)

    try:
        if arguments.step == "write":
            write_law(arguments.run, arguments.output)
            return 0
        return 0 if check_runs(arguments.run, arguments.corner) else 1
    except (OSError, LawError, trim.TrimError, sparam.ResonanceError) as error:
        print(f"bank_law: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
