"""S-parameter measurements"""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import skrf

DATA_COLUMNS = 9


class TouchstoneError(ValueError):
    """A Touchstone file that cannot be read as a whole 2-port sweep."""


class ResonanceError(ValueError):
    """No input resonance where one was looked for."""


@dataclass(frozen=True)
class Extreme:
    value: float
    source: str
    frequency: float


def read_two_port(path):
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such Touchstone file")
    if path.suffix.lower() != ".s2p":
        raise TouchstoneError(f"{path}: not a 2-port Touchstone file (the name should end in .s2p)")

    rows = _check_rows(path)

    # Read with scikit-rf only after the scan, which it cannot replace: it drops
    # points out of order with a warning and reflows misplaced numbers across rows.
    try:
        network = skrf.Network(str(path))
    except Exception as error:
        raise TouchstoneError(f"{path}: scikit-rf could not read it ({error})") from error

    if network.nports != 2:
        raise TouchstoneError(f"{path}: {network.nports} ports where 2 were expected")
    if len(network.f) != rows:
        raise TouchstoneError(f"{path}: scikit-rf read {len(network.f)} points from {rows} data rows")
    return network


def _check_rows(path):
    try:
        text = path.read_text()
    except UnicodeDecodeError as error:
        raise TouchstoneError(f"{path}: not a text file ({error})") from error
    if not text.strip():
        raise TouchstoneError(f"{path}: empty file")

    option_line = None
    rows = 0
    previous_frequency = -math.inf
    for number, line in enumerate(text.splitlines(), start=1):
        content = line.split("!", 1)[0].strip()
        if not content:
            continue

        # Check the option line
        if content.startswith("#"):
            if option_line is not None:
                raise TouchstoneError(f"{path}: line {number}: a second option line (first on line {option_line})")
            if rows:
                raise TouchstoneError(f"{path}: line {number}: option line after the data")
            fields = content[1:].lower().split()
            if "s" not in fields:
                raise TouchstoneError(f"{path}: line {number}: option line '{content}' does not declare S-parameters")
            option_line = number
            continue
        if content.startswith("["):
            raise TouchstoneError(f"{path}: line {number}: Touchstone 2 keyword '{content}' in a Touchstone 1 file")

        # Check one data row
        if option_line is None:
            raise TouchstoneError(f"{path}: line {number}: data before any option line")
        fields = content.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            bad = next(field for field in fields if not _is_number(field))
            raise TouchstoneError(f"{path}: line {number}: '{bad}' is not a number") from None
        if len(values) != DATA_COLUMNS:
            raise TouchstoneError(
                f"{path}: line {number}: {len(values)} numbers where a 2-port row has {DATA_COLUMNS}"
            )
        for field, value in zip(fields, values):
            if not math.isfinite(value):
                raise TouchstoneError(f"{path}: line {number}: '{field}' is not a finite number")
        frequency = values[0]
        if frequency <= previous_frequency:
            raise TouchstoneError(
                f"{path}: line {number}: frequency {frequency:g} does not rise above {previous_frequency:g}"
            )
        previous_frequency = frequency
        rows += 1

    if option_line is None:
        raise TouchstoneError(f"{path}: no option line (# ...)")
    if rows == 0:
        raise TouchstoneError(f"{path}: no data rows")
    return rows


def _is_number(field):
    try:
        float(field)
    except ValueError:
        return False
    return True


def _terms(network):
    s = network.s
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def determinant(network):
    s11, s12, s21, s22 = _terms(network)
    return s11 * s22 - s12 * s21


def rollett_k(network):
    s11, s12, s21, s22 = _terms(network)
    delta = determinant(network)

    # Let a unilateral point (S12 = 0) give an infinite K, which is what it is.
    with np.errstate(divide="ignore"):
        return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def magnitude_db(network, i, j, frequency):
    f = network.f
    if not f[0] <= frequency <= f[-1]:
        raise ValueError(
            f"{network.name}: {frequency / 1e9:g} GHz lies outside the sweep "
            f"{f[0] / 1e9:g} to {f[-1] / 1e9:g} GHz"
        )

    # Interpolate the magnitude rather than the dB figure, so that a null on a point stays finite nearby.
    magnitude = np.interp(frequency, f, abs(network.s[:, i - 1, j - 1]))
    return 20 * math.log10(magnitude) if magnitude > 0 else -math.inf


def input_impedance(network):
    s11 = network.s[:, 0, 0]
    z0 = network.z0[:, 0]
    return z0 * (1 + s11) / (1 - s11)


def input_resonance(network, near=1.8e9, low=1.0e9, high=3.0e9):
    f = network.f
    x = input_impedance(network).imag

    # Find capacitive to inductive crossings
    crossings = []
    for k in range(len(f) - 1):
        if x[k] < 0 <= x[k + 1]:
            crossing = f[k] + (0 - x[k]) * (f[k + 1] - f[k]) / (x[k + 1] - x[k])
            if low <= crossing <= high:
                crossings.append(crossing)

    if not crossings:
        raise ResonanceError(
            f"{network.name}: Im(Zin) does not cross from capacitive to inductive "
            f"between {low / 1e9:g} and {high / 1e9:g} GHz"
        )
    return min(crossings, key=lambda crossing: abs(crossing - near))


def least_k(networks):
    return _worst(networks, rollett_k, lowest=True)


def greatest_delta(networks):
    return _worst(networks, lambda network: abs(determinant(network)), lowest=False)


def _worst(networks, figure, lowest):
    worst = None
    for network in networks:
        values = figure(network)
        k = int(np.argmin(values) if lowest else np.argmax(values))
        value = float(values[k])
        if worst is None or (value < worst.value if lowest else value > worst.value):
            worst = Extreme(value, network.name, float(network.f[k]))
    if worst is None:
        raise ValueError("no networks to search")
    return worst
