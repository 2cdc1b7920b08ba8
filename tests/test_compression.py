"""Compression point tests"""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from kowtrim import compression
from kowtrim.compression import CompressionError, UnsettledError
from kowtrim.model import SweepError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "p1db_bench.py"
FREQUENCY = 1.8e9
STEPS = 32
SETTLE = 72
WINDOW = 16
REFERENCE = -50.0
COARSE = (-30.0, -25.0, -20.0, -15.0, -10.0, -5.0, 0.0)
REFINEMENTS = 4
ONE_DB = 10 ** (-1 / 20)


def record(amplitude, transfer, periods=SETTLE + 2 * WINDOW, envelope=None):
    """Time, EMF and load voltage of a memoryless amplifier driven by a tone, sampled as linearize does."""
    time = np.arange(periods * STEPS + 1) / (FREQUENCY * STEPS)
    source = amplitude * np.sin(2 * math.pi * FREQUENCY * time)
    output = transfer(source / 2)
    if envelope is not None:
        output = output * envelope(time)
    return time, source, output


def sweep(transfer, envelope=None):
    def measure_at(level):
        time, source, output = record(compression.source_amplitude(level), transfer, envelope=envelope)
        return compression.measure(level, time, source, output, FREQUENCY, SETTLE, WINDOW)

    return compression.search(measure_at, REFERENCE, COARSE, REFINEMENTS, report=print)


# Known answers

def test_available_power():
    # 0 dBm available from 50 ohm is 1 mW into a matched load, an EMF of sqrt(8 * 50 * 1 mW) = 0.632 V peak
    assert compression.source_amplitude(0.0) == pytest.approx(math.sqrt(0.4), rel=1e-12)
    assert compression.available_dbm(math.sqrt(0.4)) == pytest.approx(0.0, abs=1e-12)
    assert compression.available_dbm(compression.source_amplitude(-17.3)) == pytest.approx(-17.3, abs=1e-12)


def test_cubic_amplifier():
    # y = a1 x - a3 x^3 has the fundamental a1 X - 3/4 a3 X^3 at the port's amplitude X = EMF/2, so its gain falls
    # by 1 dB where X^2 = 4/3 (1 - 10^(-1/20)) a1/a3.
    a1, a3 = 6.0, 20.0
    port = math.sqrt(4 / 3 * (1 - ONE_DB) * a1 / a3)
    known = compression.available_dbm(2 * port)
    result = sweep(lambda x: a1 * x - a3 * x**3)
    print(f"cubic: P1dB {known:.4f} dBm, found {result.p1db_dbm:.4f} dBm in {len(result.points)} tones")
    assert result.p1db_dbm == pytest.approx(known, abs=0.02)
    assert len(result.points) <= 12

    # The transducer gain of a1/2 of EMF into 50 ohm from 50 ohm is a1^2
    assert result.small_signal_gain_db == pytest.approx(20 * math.log10(a1), abs=0.01)


def test_tanh_amplifier():
    # y = k v tanh(x/v) has the fundamental k v b1(X/v), with b1(a) = 2/pi * integral of tanh(a sin t) sin t over
    # 0 to pi, so the gain falls by 1 dB where b1(a)/a = 10^(-1/20), found here by quadrature.
    gain, limit = 8.0, 0.05

    def first_harmonic(a):
        return 2 / math.pi * quad(lambda t: math.tanh(a * math.sin(t)) * math.sin(t), 0, math.pi)[0]

    ratio = brentq(lambda a: first_harmonic(a) / a - ONE_DB, 0.1, 3.0, xtol=1e-12)
    known = compression.available_dbm(2 * ratio * limit)
    result = sweep(lambda x: gain * limit * np.tanh(x / limit))
    print(f"tanh: P1dB {known:.4f} dBm, found {result.p1db_dbm:.4f} dBm in {len(result.points)} tones")
    assert result.p1db_dbm == pytest.approx(known, abs=0.02)
    assert result.output_p1db_dbm == pytest.approx(known + 20 * math.log10(gain) - 1, abs=0.03)
    assert len(result.points) <= 12


def test_record_file_is_measured(tmp_path):
    time, source, output = record(compression.source_amplitude(-20.0), lambda x: 6.0 * x)
    path = tmp_path / "p1db_0.txt"
    rows = [f" {t:.12e} {s:.12e} {t:.12e} {o:.12e}" for t, s, o in zip(time, source, output)]
    path.write_text("\n".join(rows) + "\n")
    point = compression.measure_record(path, -20.0, FREQUENCY, SETTLE, WINDOW)
    assert point.input_dbm == pytest.approx(-20.0, abs=1e-9)
    assert point.gain_db == pytest.approx(20 * math.log10(6.0), abs=1e-9)


# Bad inputs

def test_linear_amplifier_never_compresses():
    with pytest.raises(CompressionError, match="the gain falls by only -?0.000 dB up to 0 dBm"):
        sweep(lambda x: 6.0 * x)


def test_unsettled_output():
    # An output that still grows by 1% over a window has not settled, which the bench runs again
    with pytest.raises(UnsettledError, match="has not settled"):
        sweep(lambda x: 6.0 * x, envelope=lambda t: 1 + 0.01 * t * FREQUENCY / WINDOW)


def test_missing_tone():
    time, source, _ = record(compression.source_amplitude(-20.0), lambda x: x)
    with pytest.raises(CompressionError, match="missing at the source or the load"):
        compression.measure(-20.0, time, source, np.zeros_like(time), FREQUENCY, SETTLE, WINDOW)


def test_short_record():
    time, source, output = record(compression.source_amplitude(-20.0), lambda x: x, periods=SETTLE + WINDOW)
    with pytest.raises(SweepError, match="before the window"):
        compression.measure(-20.0, time, source, output, FREQUENCY, SETTLE, WINDOW)


def test_missing_record(tmp_path):
    with pytest.raises(SweepError, match="no such sweep file"):
        compression.measure_record(tmp_path / "p1db_3.txt", -20.0, FREQUENCY, SETTLE, WINDOW)


@pytest.mark.parametrize(
    "name, problem",
    [
        ("model_sweep_not_a_number.txt", "holds a field that is not a number"),
        ("model_sweep_three_columns.txt", "3 columns where a sweep has 4"),
        ("model_sweep_empty.txt", "no data rows"),
    ],
)
def test_garbled_record(name, problem):
    with pytest.raises(SweepError, match=problem):
        compression.measure_record(CASES / name, -20.0, FREQUENCY, SETTLE, WINDOW)


def test_coarse_levels_must_rise():
    with pytest.raises(CompressionError, match="do not rise"):
        compression.search(lambda level: None, REFERENCE, (-20.0, -30.0), REFINEMENTS)


def test_bench_without_run_folder():
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST not set" in result.stderr
    assert result.stdout == ""
