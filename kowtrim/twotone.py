"""Two-tone intermodulation measurement"""

import math
from dataclasses import dataclass

import numpy as np

from kowtrim.model import SOURCE_RESISTANCE, SweepError


@dataclass(frozen=True)
class Intermodulation:
    input_dbm: float
    lower_dbm: float
    upper_dbm: float
    spectrum_hz: np.ndarray
    output_v: np.ndarray

    @property
    def iip3_dbm(self):
        return min(self.lower_dbm, self.upper_dbm)


def spectrum(time, signal, start, window):
    """Amplitude spectrum of a uniformly sampled signal over exactly one window from start."""
    step = time[1] - time[0]
    points = round(window / step)
    if abs(points * step - window) > 1e-3 * step:
        raise SweepError(f"the window of {window:g} s is not a whole number of {step:g} s steps")
    first = int(np.searchsorted(time, start - 0.5 * step))
    if first + points > len(time):
        raise SweepError(f"the record ends at {time[-1]:g} s, before the window from {start:g} s closes")
    steps = np.diff(time[first:first + points + 1])
    if np.max(np.abs(steps - step)) > 1e-3 * step:
        raise SweepError("the record is not uniformly sampled")
    values = np.fft.rfft(signal[first:first + points]) / points
    values[1:] *= 2
    return np.arange(len(values)) / window, np.abs(values)


def measure(time, source, output, low, high, start, source_resistance=SOURCE_RESISTANCE):
    """IIP3 from a two-tone record at low and high, over one beat (1/(high - low)) from start.

    The input power is the available power of the lower tone from the source's EMF. Each side's IIP3 is the input
    power plus half the distance between a tone and its neighbouring third-order product.
    """
    window = 1 / (high - low)
    frequencies, source_amplitudes = spectrum(time, source, start, window)
    _, output_amplitudes = spectrum(time, output, start, window)

    # Read the four bins
    def amplitude(amplitudes, frequency):
        index = int(round(frequency * window))
        if abs(index / window - frequency) > 1e-6 * frequency or index >= len(amplitudes):
            raise SweepError(f"{frequency:g} Hz falls on no bin of the {window:g} s window")
        return amplitudes[index]

    tone = amplitude(source_amplitudes, low)
    if tone == 0:
        raise SweepError("the source holds no tone")
    input_dbm = 10 * math.log10(tone**2 / (8 * source_resistance) / 1e-3)
    sides = []
    for fundamental, product in ((low, 2 * low - high), (high, 2 * high - low)):
        wanted = amplitude(output_amplitudes, fundamental)
        unwanted = amplitude(output_amplitudes, product)
        if unwanted == 0:
            raise SweepError(f"no third-order product at {product:g} Hz")
        sides.append(input_dbm + 10 * math.log10(wanted / unwanted))
    return Intermodulation(input_dbm, sides[0], sides[1], frequencies, output_amplitudes)
