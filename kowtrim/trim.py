"""Trim procedure"""

import argparse
import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from kowtrim import sparam
from kowtrim.bank_law import DEPARTURE

FIRST_CODE = 0
LAST_CODE = 15
TARGET_IDD = 13.3e-3
TARGET_FREQUENCY = 1.8e9

# Both the bias DAC and the capacitor bank hold twelve fixed units beside those that the code switches in.
FIXED_UNITS = 12

# The supply current moves by about 4.5% of its reset-code value a code, less than the DAC's 5%, because M1 and M3
# follow their replicas only in part. One point therefore takes Idd proportional to 14.2 + code.
SUPPLY_OFFSET = 14.2

# Fit the series RLC within 4% of the resonance, on at least five points
FIT_SPAN = 0.04
FIT_POINTS = 5

CODE_LINE = re.compile(r"CTRIM\s+(\S+)\s+ITRIM\s+(\S+)", re.IGNORECASE)


class TrimError(ValueError):
    """An input that the trim procedure refuses."""


# The drawn bank does not add one equal unit a code. Its MSB adds about as much as the three lower bits, so the
# match step takes the effective units of each code from the law that kowtrim.derive_bank_law writes.
def bank_units(code):
    """Effective units of the bank, B(c) = 12 + c + d(c), with the departure of the end code held past either end."""
    departure = DEPARTURE[min(max(code, FIRST_CODE), LAST_CODE)]
    return FIXED_UNITS + code + departure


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

    def capacitance(self, code):
        bank = self.unit * bank_units(code)
        return 1 / (1 / bank + 1 / self.gate)

    def resonance(self, code):
        return 1 / (2 * math.pi * math.sqrt(self.inductance * self.capacitance(code)))


@dataclass(frozen=True)
class MatchTrim:
    code: int
    saturated: bool
    resonance: float
    match: InputMatch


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


def separate_gate(fits):
    """Split the fitted capacitances {code: SeriesRLC} into the bank's unit and the gate's capacitance."""
    if len(fits) < 2:
        raise TrimError(f"{len(fits)} CTRIM codes, where the match step takes two or more")
    codes = sorted(fits)

    # Refer every fit to the mean inductance, so that the model passes through each fitted resonance
    inductance = float(np.mean([fits[code].inductance for code in codes]))
    elastances = [(2 * math.pi * fits[code].resonance) ** 2 * inductance for code in codes]

    # Solve 1/C = 1/(U B(c)) + 1/Cg for 1/U and 1/Cg
    columns = np.column_stack([[1 / bank_units(code) for code in codes], np.ones(len(codes))])
    (inverse_unit, inverse_gate), *_ = np.linalg.lstsq(columns, elastances, rcond=None)
    resonances = ", ".join(f"{fits[code].resonance / 1e6:.1f} MHz at code {code}" for code in codes)
    if inverse_unit <= 0:
        raise TrimError(f"the resonance does not fall as CTRIM rises ({resonances})")
    if inverse_gate <= 0:
        raise TrimError(f"the resonances leave no room for a gate capacitance in series with the bank ({resonances})")

    return InputMatch(1 / inverse_unit, 1 / inverse_gate, inductance)


def trim_match(fits, frequency=TARGET_FREQUENCY):
    match = separate_gate(fits)
    code, saturated = nearest_code(match.resonance, frequency)
    return MatchTrim(code, saturated, match.resonance(code), match)


# Measured files

def code_line(path):
    """The line number and the two codes of the file's '! CTRIM c ITRIM i' line."""
    found = None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        if "!" not in line:
            continue
        comment = line.split("!", 1)[1].strip()
        if not comment.upper().startswith("CTRIM"):
            continue

        # Read one code line
        parsed = CODE_LINE.fullmatch(comment)
        if not parsed:
            raise TrimError(f"{path}: line {number}: '{line.strip()}' does not read '! CTRIM c ITRIM i'")
        if found:
            raise TrimError(f"{path}: line {number}: a second code line (first on line {found[0]})")
        try:
            found = number, int(parsed[1]), int(parsed[2])
        except ValueError:
            raise TrimError(f"{path}: line {number}: '{line.strip()}' does not hold two whole codes") from None

    if not found:
        raise TrimError(f"{path}: no '! CTRIM c ITRIM i' line, so the codes it was measured at are unknown")
    return found


def read_measurement(path, ctrim, itrim, near=TARGET_FREQUENCY):
    """Read one tester file, check its codes against the arguments, and fit its input."""
    path = Path(path)
    network = sparam.read_two_port(path)
    network.name = str(path)

    # Check the codes that the file names
    number, named_ctrim, named_itrim = code_line(path)
    if named_ctrim != ctrim:
        raise TrimError(f"{path}: line {number}: the file names CTRIM {named_ctrim}, but it was given as code {ctrim}")
    if named_itrim != itrim:
        raise TrimError(f"{path}: line {number}: the file names ITRIM {named_itrim}, but --itrim is {itrim}")

    return fit_series_rlc(network, near=near)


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


def run_match(parser, arguments):
    paths = by_code(parser, "--s2p", arguments.s2p)
    if len(paths) < 2:
        parser.error("argument --s2p: the match step takes files at two or more CTRIM codes")

    # Fit every file
    fits = {}
    for ctrim, path in paths.items():
        fit = read_measurement(path, ctrim, arguments.itrim, near=arguments.frequency)
        report(
            f"{path}: CTRIM {ctrim}, R {fit.resistance:.2f} ohm, L {fit.inductance * 1e9:.3f} nH, "
            f"C {fit.capacitance * 1e12:.4f} pF, resonance {fit.resonance / 1e6:.2f} MHz"
        )
        fits[ctrim] = fit

    result = trim_match(fits, arguments.frequency)
    report(f"bank unit {result.match.unit * 1e15:.2f} fF, gate {result.match.gate * 1e12:.4f} pF")
    print(f"ctrim_code = {result.code}")
    print(f"f_res_mhz = {result.resonance / 1e6:.6g}")
    print(f"saturated = {int(result.saturated)}")


def build_parser():
    top = argparse.ArgumentParser(prog="python3 -m kowtrim.trim", description="Trim codes of kowtrim_lna")
    steps = top.add_subparsers(dest="step", required=True)

    bias = steps.add_parser("bias", help="ITRIM code from the supply current at one or two codes")
    bias.add_argument("--idd", action="append", required=True, type=current_point, metavar="CODE=AMPS")
    bias.add_argument("--target", type=positive_argument, default=TARGET_IDD, metavar="AMPS")
    bias.set_defaults(run=run_bias, parser=bias)

    match = steps.add_parser("match", help="CTRIM code from S-parameters at two or more codes")
    match.add_argument("--itrim", type=code_argument, required=True, metavar="CODE")
    match.add_argument("--s2p", action="append", required=True, type=file_point, metavar="CODE=FILE")
    match.add_argument("--frequency", type=positive_argument, default=TARGET_FREQUENCY, metavar="HZ")
    match.set_defaults(run=run_match, parser=match)
    return top


def main(argv=None):
    top = build_parser()
    arguments = top.parse_args(argv)
    try:
        arguments.run(arguments.parser, arguments)
    except (OSError, TrimError, sparam.TouchstoneError, sparam.ResonanceError) as error:
        print(f"trim: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
