"""Trim procedure"""

import argparse
import math
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

from kowtrim import sparam

FIRST_CODE = 0
LAST_CODE = 15
TARGET_IDD = 13.3e-3
TARGET_FREQUENCY = 1.8e9

# The supply current moves by about 4.5% of its reset-code value a code, less than the DAC's 5%, because the bias
# comparators' two reference currents of one DAC unit each flow in the reference resistor with the DAC's, and IREF and
# the cascode's bias add a part that does not scale. One point therefore takes Idd proportional to 14.2 + code. On a chip whose law
# is proportional to another offset, from 10 to 19, one point picks one code off outside 12 to 16 and a second point
# at that code finds the nearest code.
SUPPLY_OFFSET = 14.2

# Constants of the bank's drawn unit cell, in units of one cell's MIM, from the extracted core at tt_1v20_27c. An off
# cell's bit node sits on 6.5 fF to VSS (3.4 fF of wiring, 3.0 fF of its switch's drain and its return) and on 5.6 fF
# to LNA_IN (4.9 fF of wiring under its plate, 0.7 fF across its switch), so seen from G it adds a coupling to LNA_IN
# of 0.045 units and a shunt to VSS of 0.053 units. The 74 fF of wiring between G and LNA_IN adds 0.7 units to the
# twelve of C0.
FIXED_UNITS = 12.7
OFF_COUPLING = 0.045
OFF_SHUNT = 0.053

# Two files fix the unit and the gate but not the off cells' shunt, which the match step takes as known within half
# its value either way. When the code chosen moves within that spread, the step asks for a third file.
SHUNT_SPREAD = 0.5

# Margin below the bank alone's ratio of outer elastances within which the files leave no room for a gate
BANK_ALONE_MARGIN = 1e-12

# Exit status of a match step that asks for a third file
ASKS_FOR_A_CODE = 3

# Fit the series RLC within 4% of the resonance, on at least five points
FIT_SPAN = 0.04
FIT_POINTS = 5

# Fields of the tester's code line, as '! CTRIM c ITRIM i', and whether the line must hold each
CODE_FIELDS = {"CTRIM": True, "ITRIM": True}
CODE_LINE_FORM = "! CTRIM c ITRIM i"

# Each code as the command line gives it
GIVEN_AS = {"CTRIM": "it was given as code {}", "ITRIM": "--itrim is {}"}


class TrimError(ValueError):
    """An input that the trim procedure refuses."""


@dataclass(frozen=True)
class BankLaw:
    """The bank seen from G: fixed units and on cells in series, off cells as a coupling and a shunt."""

    fixed: float = FIXED_UNITS
    coupling: float = OFF_COUPLING
    shunt: float = OFF_SHUNT

    # Count codes past either end as on cells added or taken away, so that a target past either end shows as
    # saturation even where the last steps are short
    def off_cells(self, code):
        return LAST_CODE - min(max(code, FIRST_CODE), LAST_CODE)

    def series_units(self, code):
        return self.fixed + code + self.coupling * self.off_cells(code)

    def shunt_units(self, code):
        return self.shunt * self.off_cells(code)


BANK = BankLaw()


def nearest_code(predict, target):
    """The code whose predicted figure is nearest the target, clamped to the range, and whether it was clamped."""
    # Try one code beyond each end, so that a target past either end shows as saturation
    best = min(range(FIRST_CODE - 1, LAST_CODE + 2), key=lambda code: abs(predict(code) - target))
    code = min(max(best, FIRST_CODE), LAST_CODE)
    return code, best != code


# Bias step

@dataclass(frozen=True)
class BiasLine:
    code: int
    current: float
    step: float

    def current_at(self, code):
        return self.current + self.step * (code - self.code)


@dataclass(frozen=True)
class BiasTrim:
    code: int
    saturated: bool
    expected_current: float
    line: BiasLine


def bias_line(currents):
    """The supply current against ITRIM, from one or two measured points {code: amps}."""
    for code, current in currents.items():
        if not (math.isfinite(current) and current > 0):
            raise TrimError(f"supply current {current:g} A at code {code} is not a positive current")

    if len(currents) == 1:
        ((code, current),) = currents.items()

        # Take the design's law, Idd proportional to 14.2 + code
        return BiasLine(code, current, current / (SUPPLY_OFFSET + code))

    if len(currents) == 2:
        (low, low_current), (high, high_current) = sorted(currents.items())
        step = (high_current - low_current) / (high - low)
        if step <= 0:
            raise TrimError(
                f"the supply current does not rise with the code: {low_current * 1e3:.4g} mA at code {low}, "
                f"{high_current * 1e3:.4g} mA at code {high}"
            )
        return BiasLine(low, low_current, step)

    raise TrimError(f"{len(currents)} current points, where the bias step takes one or two")


def trim_bias(currents, target=TARGET_IDD):
    line = bias_line(currents)
    code, saturated = nearest_code(line.current_at, target)
    return BiasTrim(code, saturated, line.current_at(code), line)


# Match step

@dataclass(frozen=True)
class SeriesRLC:
    resistance: float
    inductance: float
    capacitance: float

    @property
    def resonance(self):
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance))


@dataclass(frozen=True)
class InputMatch:
    unit: float
    gate: float
    inductance: float
    law: BankLaw = BANK
    codes: tuple = ()
    misfit: float = 0.0

    def capacitance(self, code):
        series = self.unit * self.law.series_units(code)
        shunt = self.unit * self.law.shunt_units(code)
        return 1 / (1 / series + 1 / (self.gate + shunt))

    def resonance(self, code):
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance(code)))


@dataclass(frozen=True)
class MatchTrim:
    code: int
    saturated: bool
    resonance: float
    match: InputMatch
    open_codes: tuple

    @property
    def code_to_measure(self):
        """A code to measure as well when two files leave the choice open, or None."""
        if len(self.match.codes) > 2 or len(self.open_codes) == 1:
            return None
        return next((code for code in self.open_codes if code not in self.match.codes), None)


def fit_series_rlc(network, near=TARGET_FREQUENCY, span=FIT_SPAN):
    """Fit R + j(wL - 1/(wC)) to the input impedance near its resonance."""
    crossing = sparam.input_resonance(network, near=near)
    window = abs(network.f - crossing) <= span * crossing
    if window.sum() < FIT_POINTS:
        raise TrimError(
            f"{network.name}: {window.sum()} points within {span:.0%} of the resonance at {crossing / 1e6:.1f} MHz, "
            f"where the fit needs {FIT_POINTS}"
        )
    impedance = sparam.input_impedance(network)[window]

    # Fit the reactance in w/w0, which keeps both columns of the fit near one
    omega0 = 2 * math.pi * crossing
    ratio = 2 * math.pi * network.f[window] / omega0
    columns = np.column_stack([ratio, -1 / ratio])
    (inductive, capacitive), *_ = np.linalg.lstsq(columns, impedance.imag, rcond=None)
    if inductive <= 0 or capacitive <= 0:
        raise TrimError(
            f"{network.name}: the input reactance near {crossing / 1e6:.1f} MHz is not that of a series RLC"
        )

    return SeriesRLC(float(np.mean(impedance.real)), inductive / omega0, 1 / (capacitive * omega0))


def separate_gate(fits, law=BANK):
    """Split the fitted capacitances {code: SeriesRLC} into the bank's unit and the gate's capacitance."""
    if len(fits) < 2:
        raise TrimError(f"{len(fits)} CTRIM codes, where the match step takes two or more")
    codes = sorted(fits)

    # Refer every fit to the mean inductance, so that the model passes through each fitted resonance
    inductance = float(np.mean([fits[code].inductance for code in codes]))
    elastances = np.array([(2 * math.pi * fits[code].resonance) ** 2 * inductance for code in codes])
    resonances = ", ".join(f"{fits[code].resonance / 1e6:.1f} MHz at code {code}" for code in codes)

    # Check that the resonance falls at every measured step
    if np.any(np.diff(elastances) >= 0):
        raise TrimError(f"the resonance does not fall as CTRIM rises ({resonances})")

    # Check the outer codes against the bank alone, whose elastance falls as 1/series. Rounding puts a bank alone a
    # few parts in 1e16 to either side of that ratio, so the check keeps a margin that no gate of the chip's size nears.
    series = np.array([law.series_units(code) for code in codes])
    if elastances[0] / elastances[-1] >= series[-1] / series[0] * (1 - BANK_ALONE_MARGIN):
        raise TrimError(f"the resonances leave no room for a gate capacitance in series with the bank ({resonances})")

    # Start from the outer codes without the shunt, where 1/C = 1/(U series) + 1/Cg is linear in 1/U and 1/Cg
    outer = [0, -1]
    columns = np.column_stack([1 / series[outer], np.ones(2)])
    inverse_unit, inverse_gate = np.linalg.solve(columns, elastances[outer])

    # Fit U and Cg through their logarithms, which keeps both positive
    def misfit(logarithms):
        match = InputMatch(math.exp(logarithms[0]), math.exp(logarithms[1]), inductance, law)
        return np.array([elastances[k] * match.capacitance(code) - 1 for k, code in enumerate(codes)])

    start = [-math.log(inverse_unit), -math.log(inverse_gate)]
    fitted = least_squares(misfit, start, method="lm", xtol=1e-15, ftol=1e-15, gtol=1e-15)
    converged = fitted.success and np.all(np.isfinite(fitted.x))

    # Check that two files are met exactly, since two codes fix U and Cg
    if len(codes) == 2:
        converged = converged and np.max(abs(fitted.fun)) < 1e-9
    if not converged:
        raise TrimError(f"the fit of the bank's unit and the gate does not converge ({resonances})")

    # Keep the largest misfit in resonance
    largest = float(np.max(abs(1 / np.sqrt(1 + fitted.fun) - 1)))
    unit, gate = np.exp(fitted.x)
    return InputMatch(float(unit), float(gate), inductance, law, tuple(codes), largest)


def trim_match(fits, frequency=TARGET_FREQUENCY, law=BANK, spread=SHUNT_SPREAD):
    """The nearest code, and the codes that the fit chooses with the off cells' shunt moved within its spread."""
    match = separate_gate(fits, law)
    code, saturated = nearest_code(match.resonance, frequency)

    # Refit with the shunt at either end of its spread
    open_codes = [code]
    for scale in (1 - spread, 1 + spread):
        shifted = separate_gate(fits, replace(law, shunt=law.shunt * scale))
        other, _ = nearest_code(shifted.resonance, frequency)
        if other not in open_codes:
            open_codes.append(other)

    return MatchTrim(code, saturated, match.resonance(code), match, tuple(open_codes))


# Measured files

@dataclass(frozen=True)
class CodeLine:
    number: int
    codes: dict


def code_line(path):
    """The file's code line, '! CTRIM c ITRIM i', or None when it has none."""
    found = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if "!" not in line:
            continue
        comment = line.split("!", 1)[1].strip()
        if not comment.upper().startswith("CTRIM"):
            continue
        if found:
            raise TrimError(f"{path}: line {number}: a second code line (first on line {found.number})")
        found = CodeLine(number, read_code_fields(path, number, line.strip(), comment))
    return found


def read_code_fields(path, number, line, comment):
    """The fields {name: code} of one code line, each a name and a whole code."""
    words = comment.split()
    names = [word.upper() for word in words[0::2]]
    where = f"{path}: line {number}: '{line}'"
    if len(words) % 2 or any(name not in CODE_FIELDS for name in names):
        raise TrimError(f"{where} does not read '{CODE_LINE_FORM}'")

    # Check each field once, and the fields that every line holds
    codes = {}
    for name, value in zip(names, words[1::2]):
        if name in codes:
            raise TrimError(f"{where} names {name} twice")
        if not re.fullmatch(r"[+-]?\d+", value):
            raise TrimError(f"{where} does not hold a whole code for {name}")
        codes[name] = int(value)
    missing = [name for name, required in CODE_FIELDS.items() if required and name not in codes]
    if missing:
        raise TrimError(f"{where} does not read '{CODE_LINE_FORM}'")
    return codes


@dataclass(frozen=True)
class Measurement:
    fit: SeriesRLC
    line: CodeLine


def read_measurement(path, codes, near=TARGET_FREQUENCY):
    """Read one tester file, check the codes that it names against the arguments {name: code}, and fit its input."""
    path = Path(path)
    network = sparam.read_two_port(path)
    network.name = str(path)

    # Check the codes that the file names
    line = code_line(path)
    if line:
        for name, named in line.codes.items():
            if named != codes[name]:
                given = GIVEN_AS[name].format(codes[name])
                raise TrimError(f"{path}: line {line.number}: the file names {name} {named}, but {given}")

    return Measurement(fit_series_rlc(network, near=near), line)


# Command line

def code_argument(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole code") from None
    if not FIRST_CODE <= value <= LAST_CODE:
        raise argparse.ArgumentTypeError(f"code {value} lies outside {FIRST_CODE} to {LAST_CODE}")
    return value


def positive_argument(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"'{text}' is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise argparse.ArgumentTypeError(f"'{text}' is not a positive number")
    return value


def current_point(text):
    return code_and(text, positive_argument, "AMPS")


def file_point(text):
    return code_and(text, Path, "FILE")


def code_and(text, convert, what):
    code_text, separator, value_text = text.partition("=")
    if not separator or not value_text:
        raise argparse.ArgumentTypeError(f"'{text}' does not read CODE={what}")
    return code_argument(code_text.strip()), convert(value_text.strip())


def by_code(parser, option, points):
    values = {}
    for point_code, value in points:
        if point_code in values:
            parser.error(f"argument {option}: code {point_code} given twice")
        values[point_code] = value
    return values


def report(message):
    print(f"trim: {message}", file=sys.stderr)


def run_bias(parser, arguments):
    currents = by_code(parser, "--idd", arguments.idd)
    if len(currents) > 2:
        parser.error(f"argument --idd: {len(currents)} points, where the bias step takes one or two")

    result = trim_bias(currents, arguments.target)
    source = "the design's law" if len(currents) == 1 else "two points"
    report(f"step {result.line.step * 1e3:.4g} mA a code, from {source}")
    print(f"itrim_code = {result.code}")
    print(f"saturated = {int(result.saturated)}")
    print(f"idd_expected_ma = {result.expected_current * 1e3:.6g}")
    return 0


def run_match(parser, arguments):
    paths = by_code(parser, "--s2p", arguments.s2p)
    if len(paths) < 2:
        parser.error("argument --s2p: the match step takes files at two or more CTRIM codes")

    # Fit every file
    fits = {}
    for ctrim, path in paths.items():
        codes = {"CTRIM": ctrim, "ITRIM": arguments.itrim}
        measured = read_measurement(path, codes, near=arguments.frequency)
        if not measured.line:
            taken = " ".join(f"{name} {code}" for name, code in codes.items())
            report(f"{path}: no code line, taking {taken} from the arguments")
        fit = measured.fit
        report(
            f"{path}: CTRIM {ctrim}, R {fit.resistance:.2f} ohm, L {fit.inductance * 1e9:.3f} nH, "
            f"C {fit.capacitance * 1e12:.4f} pF, resonance {fit.resonance / 1e6:.2f} MHz"
        )
        fits[ctrim] = fit

    result = trim_match(fits, arguments.frequency)
    match = result.match
    report(f"bank unit {match.unit * 1e15:.2f} fF, gate {match.gate * 1e12:.4f} pF")
    if len(fits) > 2:
        report(f"the law passes within {match.misfit:.3%} of the resonance of every file")

    # Ask for a third file when the shunt's spread leaves the choice open
    needed = result.code_to_measure
    if needed is not None:
        pair = " and ".join(str(code) for code in match.codes)
        choices = " or ".join(str(code) for code in sorted(result.open_codes))
        report(
            f"the files at CTRIM {pair} leave CTRIM {choices} open, since two files cannot fix the off cells' shunt. "
            f"Measure CTRIM {needed} as well and give all three files"
        )
        print(f"measure_ctrim = {needed}")
        return ASKS_FOR_A_CODE

    print(f"ctrim_code = {result.code}")
    print(f"f_res_mhz = {result.resonance / 1e6:.6g}")
    print(f"saturated = {int(result.saturated)}")
    return 0


def build_parser():
    top = argparse.ArgumentParser(prog="python3 -m kowtrim.trim", description="Trim codes of kowtrim_lna")
    steps = top.add_subparsers(dest="step", required=True)

    bias = steps.add_parser("bias", help="ITRIM code from the supply current at one or two codes")
    bias.add_argument("--idd", action="append", required=True, type=current_point, metavar="CODE=AMPS")
    bias.add_argument("--target", type=positive_argument, default=TARGET_IDD, metavar="AMPS")
    bias.set_defaults(run=run_bias, parser=bias)

    match = steps.add_parser(
        "match",
        help="CTRIM code from S-parameters at two or more codes",
        description=f"When two files leave the code open, the step prints measure_ctrim, the code of a third file to "
        f"measure, and exits with status {ASKS_FOR_A_CODE}.",
    )
    match.add_argument("--itrim", type=code_argument, required=True, metavar="CODE")
    match.add_argument("--s2p", action="append", required=True, type=file_point, metavar="CODE=FILE")
    match.add_argument("--frequency", type=positive_argument, default=TARGET_FREQUENCY, metavar="HZ")
    match.set_defaults(run=run_match, parser=match)
    return top


def main(argv=None):
    top = build_parser()
    arguments = top.parse_args(argv)
    try:
        return arguments.run(arguments.parser, arguments)
    except (OSError, TrimError, sparam.TouchstoneError, sparam.ResonanceError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
