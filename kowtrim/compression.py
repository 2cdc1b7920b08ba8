"""Input 1 dB compression point"""

import math
from dataclasses import dataclass

from kowtrim.model import read_sweep
from kowtrim.twotone import spectrum

SOURCE_RESISTANCE = 50.0
LOAD_RESISTANCE = 50.0
COMPRESSION_DB = 1.0
SETTLING_TOLERANCE_DB = 0.02


class CompressionError(ValueError):
    """A record or a sweep that gives no compression point."""


class UnsettledError(CompressionError):
    """A record whose gain still moves from one window to the next."""


@dataclass(frozen=True)
class Point:
    """One tone: the level asked for, the available power measured at the source, and the transducer gain."""

    level_dbm: float
    input_dbm: float
    gain_db: float
    drift_db: float


@dataclass(frozen=True)
class Compression:
    p1db_dbm: float
    small_signal_gain_db: float
    points: tuple

    @property
    def output_p1db_dbm(self):
        return self.p1db_dbm + self.small_signal_gain_db - COMPRESSION_DB


def available_dbm(amplitude, resistance=SOURCE_RESISTANCE):
    """Available power of a source of peak EMF amplitude behind its resistance."""
    return 10 * math.log10(amplitude**2 / (8 * resistance) / 1e-3)


def source_amplitude(level_dbm, resistance=SOURCE_RESISTANCE):
    return math.sqrt(8 * resistance * 1e-3 * 10 ** (level_dbm / 10))


def fundamental(time, signal, frequency, start, periods):
    """Amplitude of the tone by a DFT over whole periods from start."""
    _, amplitudes = spectrum(time, signal, start, periods / frequency)
    return amplitudes[periods]


def measure(level_dbm, time, source, output, frequency, settle_periods, window_periods):
    """Gain of one tone over the window after settling, checked against the window before it.

    source is the EMF behind the source resistance and output the voltage across the load.
    """
    gains = []
    for window in (0, 1):
        start = (settle_periods + window * window_periods) / frequency
        emf = fundamental(time, source, frequency, start, window_periods)
        tone = fundamental(time, output, frequency, start, window_periods)
        if emf <= 0 or tone <= 0:
            raise CompressionError(f"the tone at {level_dbm:g} dBm is missing at the source or the load")
        output_power = tone**2 / (2 * LOAD_RESISTANCE) / 1e-3
        input_dbm = available_dbm(emf)
        gains.append(10 * math.log10(output_power) - input_dbm)

    # Refuse a gain that still moves
    drift = gains[1] - gains[0]
    if abs(drift) > SETTLING_TOLERANCE_DB:
        raise UnsettledError(
            f"the gain at {level_dbm:g} dBm moves by {drift:+.4f} dB from one window to the next, "
            f"more than {SETTLING_TOLERANCE_DB} dB, so the output has not settled"
        )
    return Point(level_dbm, input_dbm, gains[1], drift)


def measure_record(path, level_dbm, frequency, settle_periods, window_periods):
    """Gain of one tone from an ngspice record of the source's EMF and the load's voltage."""
    record = read_sweep(path)
    return measure(level_dbm, record.time, record.input, record.output, frequency, settle_periods, window_periods)


def search(measure_at, reference_dbm, coarse_dbm, refinements, report=None):
    """Find the input power at which the gain falls 1 dB below its value at the reference level.

    measure_at(level) returns a Point. The coarse levels rise until the gain has fallen by 1 dB or more, and each
    refinement halves the bracket, so the sweep takes at most 1 + len(coarse_dbm) + refinements tones. The point
    is interpolated in the measured input power between the two last levels that bracket it.
    """
    if list(coarse_dbm) != sorted(set(coarse_dbm)) or not coarse_dbm or coarse_dbm[0] <= reference_dbm:
        raise CompressionError(f"the coarse levels {coarse_dbm} do not rise from above the reference {reference_dbm}")

    def note(point):
        if report:
            report(
                f"{point.level_dbm:7.3f} dBm asked, {point.input_dbm:7.3f} dBm available, gain {point.gain_db:.4f} dB, "
                f"compression {reference.gain_db - point.gain_db:+.4f} dB, drift {point.drift_db:+.4f} dB"
            )

    reference = measure_at(reference_dbm)
    points = [reference]
    note(reference)

    # Step up the coarse levels
    below, above = reference, None
    for level in coarse_dbm:
        point = measure_at(level)
        points.append(point)
        note(point)
        if reference.gain_db - point.gain_db >= COMPRESSION_DB:
            above = point
            break
        below = point
    if above is None:
        raise CompressionError(
            f"the gain falls by only {reference.gain_db - points[-1].gain_db:.3f} dB up to {coarse_dbm[-1]:g} dBm"
        )

    # Halve the bracket
    for _ in range(refinements):
        point = measure_at((below.level_dbm + above.level_dbm) / 2)
        points.append(point)
        note(point)
        if reference.gain_db - point.gain_db >= COMPRESSION_DB:
            above = point
        else:
            below = point

    # Interpolate inside the bracket
    low = reference.gain_db - below.gain_db
    high = reference.gain_db - above.gain_db
    share = (COMPRESSION_DB - low) / (high - low)
    p1db = below.input_dbm + share * (above.input_dbm - below.input_dbm)
    return Compression(p1db, reference.gain_db, tuple(points))

