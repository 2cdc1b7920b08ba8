"""Behavioural model of the amplifier"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
SOURCE_RESISTANCE = 50.0
HARMONICS = 5
LEAST_PERIODS = 4


class SweepError(ValueError):
    """A sweep file that cannot be read as a whole single-tone record."""


@dataclass(frozen=True)
class Record:
    """One single-tone transient: the input and output voltages of a stage against time."""

    name: str
    time: np.ndarray
    input: np.ndarray
    output: np.ndarray


@dataclass(frozen=True)
class Stage:
    """A stage as y = a1*x + a2*x^2 + a3*x^3, with phasor coefficients at the tone's frequency.

    a2 maps the input tone to the output's second harmonic, and a2_dc maps it to the shift of the output's mean,
    which is where the difference products of two tones land.
    """

    a1: complex
    a2: complex
    a3: complex
    a2_dc: complex = 0.0


@dataclass(frozen=True)
class Cascade:
    c1: complex
    c3: complex
    own_first: complex
    own_second: complex
    cross_harmonic: complex
    cross_difference: complex


def read_sweep(path):
    """Read one wrdata file of two vectors: time, input, time, output."""
    path = Path(path)
    if not path.is_file():
        raise SweepError(f"{path}: no such sweep file")
    rows = []
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError as error:
        raise SweepError(f"{path}: not a text file ({error})") from error
    for number, line in enumerate(lines, start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4:
            raise SweepError(f"{path}: line {number}: {len(fields)} columns where a sweep has 4")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise SweepError(f"{path}: line {number}: '{line.strip()}' holds a field that is not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise SweepError(f"{path}: line {number}: a value is not finite")
        if values[0] != values[2]:
            raise SweepError(f"{path}: line {number}: the two time columns differ")
        if rows and values[0] <= rows[-1][0]:
            raise SweepError(f"{path}: line {number}: time {values[0]:g} does not rise")
        rows.append((values[0], values[1], values[3]))
    if not rows:
        raise SweepError(f"{path}: no data rows")
    data = np.array(rows)
    return Record(path.name, data[:, 0], data[:, 1], data[:, 2])


def phasors(time, signal, frequency, start, periods):
    """Least-squares mean and harmonic phasors of a signal over whole periods from start.

    The phasor of harmonic k is P such that the signal holds Re(P*exp(j*k*w*t)). A fit rather than a sum over the
    samples keeps the supply's DC level from leaking into the small tones when the window is not a whole number
    of steps.
    """
    stop = start + periods / frequency
    inside = (time >= start - 1e-15) & (time <= stop + 1e-15)
    t = time[inside]
    if len(t) < 4 * HARMONICS * periods or t[-1] < stop - 0.5 / frequency:
        raise SweepError(f"only {len(t)} samples from {start:g} s to {stop:g} s, too few for {periods} periods")
    columns = [np.ones_like(t)]
    for k in range(1, HARMONICS + 1):
        columns += [np.cos(2 * math.pi * k * frequency * t), np.sin(2 * math.pi * k * frequency * t)]
    coefficients, *_ = np.linalg.lstsq(np.array(columns).T, signal[inside], rcond=None)
    result = [complex(coefficients[0])]
    for k in range(1, HARMONICS + 1):
        result.append(complex(coefficients[2 * k - 1], -coefficients[2 * k]))
    return result


def fit_stage(records, frequency, periods=10, quiescent=None):
    """Fit a stage's coefficients to single-tone records at several amplitudes.

    The fundamental gives a1 and a3 through Y1/X = a1 + 3/4*a3*|X|^2 + 5/8*a5*|X|^4, and the second harmonic gives
    a2 through Y2/X^2 = a2/2 + a4/2*|X|^2. The fifth- and fourth-order terms are fitted and then dropped, so that
    the largest amplitude does not bias the cubic. quiescent, the output's level with no tone, gives a2_dc from
    the mean's shift, Y0 = a2_dc/2*|X|^2.
    """
    if len(records) < 3:
        raise SweepError(f"{len(records)} sweep records where the fit needs 3 amplitudes or more")
    squares, gains, seconds, shifts = [], [], [], []
    for record in records:
        start = record.time[-1] - periods / frequency
        try:
            x = phasors(record.time, record.input, frequency, start, periods)
            y = phasors(record.time, record.output, frequency, start, periods)
        except SweepError as error:
            raise SweepError(f"{record.name}: {error}") from None
        if abs(x[1]) == 0:
            raise SweepError(f"{record.name}: the input holds no tone")
        squares.append(abs(x[1]) ** 2)
        gains.append(y[1] / x[1])
        seconds.append(y[2] / x[1] ** 2)
        shifts.append(y[0].real)
    if len(set(squares)) < len(squares):
        raise SweepError("two sweep records have the same amplitude")

    order = np.argsort(squares)
    squares = np.array(squares)[order]
    gains = np.array(gains)[order]
    seconds = np.array(seconds)[order]
    shifts = np.array(shifts)[order]

    # Fundamental against amplitude squared
    fundamental = np.polyfit(squares, gains, 2)
    a1 = complex(fundamental[2])
    a3 = complex(fundamental[1] / 0.75)

    # Second harmonic against amplitude squared
    harmonic = np.polyfit(squares, seconds, 1)
    a2 = complex(2 * harmonic[1])

    # Mean shift against amplitude squared
    a2_dc = 0.0
    if quiescent is not None:
        slope = np.polyfit(squares, shifts - quiescent, 2)
        a2_dc = float(2 * slope[1])
    return Stage(a1, a2, a3, a2_dc)


def cascade(first, second):
    """Cubic coefficient of two stages in cascade, in phasor form.

    For real coefficients this is c3 = b1*a3 + 2*a1*a2*b2 + a1^3*b3. The cross term 2*a1*a2*b2 is the second
    stage's squaring of the first stage's second-order products: a third of it comes through the products at
    twice the tone, and two thirds through the difference products near DC. Each path is taken with the
    first stage's own coefficient for it (a2 for the harmonic, a2_dc for the difference), so that a first stage
    whose output is held at DC by its load adds only the harmonic path.
    """
    a, b = first, second
    own_first = b.a1 * a.a3
    own_second = b.a3 * abs(a.a1) ** 2 * a.a1
    cross_harmonic = 2 / 3 * b.a2 * a.a2 * a.a1.conjugate()
    cross_difference = 4 / 3 * b.a2 * a.a2_dc * a.a1
    c3 = own_first + own_second + cross_harmonic + cross_difference
    return Cascade(a.a1 * b.a1, c3, own_first, own_second, cross_harmonic, cross_difference)


def iip3_dbm(c1, c3, source_resistance=SOURCE_RESISTANCE):
    """Input IP3 of a two-tone test, as the available power of each tone from the source.

    Each tone of EMF amplitude A gives an output of c1*A and third-order products of 3/4*c3*A^3, which meet at
    A^2 = 4/3*|c1/c3|. The available power of a tone is A^2/(8*Rs).
    """
    if c3 == 0:
        return math.inf
    amplitude_squared = 4 / 3 * abs(c1 / c3)
    return 10 * math.log10(amplitude_squared / (8 * source_resistance) / 1e-3)


def s21_db(c1):
    """S21 of a stage cascade whose c1 is referred to the source's EMF into a matched load."""
    return 20 * math.log10(2 * abs(c1))


def noise_figure_db(first_factor, second_noise, first_gain, source_resistance=SOURCE_RESISTANCE):
    """Friis' formula with the second stage's noise referred to its input as a voltage.

    first_factor is the first stage's noise factor. second_noise is the second stage's input-referred noise
    voltage density in V^2/Hz, and first_gain the first stage's voltage gain from the source's EMF.
    """
    source_noise = 4 * BOLTZMANN * REFERENCE_TEMPERATURE * source_resistance
    factor = first_factor + second_noise / (abs(first_gain) ** 2 * source_noise)
    return 10 * math.log10(factor)


def noise_factor(input_noise, source_resistance=SOURCE_RESISTANCE):
    """Noise factor from the input-referred noise density of everything but the source, in V/sqrt(Hz)."""
    return 1 + input_noise**2 / (4 * BOLTZMANN * REFERENCE_TEMPERATURE * source_resistance)
