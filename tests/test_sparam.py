"""S-parameter measurement tests"""

import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from kowtrim import sparam

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
BENCH = ROOT / "benches" / "sparam_post.py"
Z0 = 50.0
GRID = np.arange(100e6, 10e9 + 1, 10e6)


def write_touchstone(path, frequencies, s11, s21, s12, s22, title="synthetic two-port"):
    """Write a sweep in the form of ngspice's wrs2p."""
    columns = [np.broadcast_to(np.asarray(term, dtype=complex), frequencies.shape) for term in (s11, s21, s12, s22)]
    lines = [
        "!2-port S-parameter file",
        f"!Title: {title}",
        "# Hz S RI R 50",
        "!freq           ReS11          ImS11          ReS21          ImS21"
        "          ReS12          ImS12          ReS22          ImS22",
    ]
    for k, frequency in enumerate(frequencies):
        values = [f"{frequency: .6e}"]
        for column in columns:
            values += [f"{column[k].real: .6e}", f"{column[k].imag: .6e}"]
        lines.append(" " + "  ".join(values) + "  ")
    path.write_text("\n".join(lines) + "\n")
    return path


def matched_pad(path, transmission):
    return write_touchstone(path, GRID, 0, transmission, transmission, 0)


def reflection(impedance):
    return (impedance - Z0) / (impedance + Z0)


def series_rlc(frequencies, resistance, inductance, capacitance):
    omega = 2 * math.pi * frequencies
    return resistance + 1j * (omega * inductance - 1 / (omega * capacitance))


# Known answers

def test_reads_ngspice_output():
    pad = sparam.read_two_port(CASES / "pad_pi_6db.s2p")
    assert len(pad.f) == 100
    assert pad.f[0] == pytest.approx(0.1e9)
    assert pad.f[-1] == pytest.approx(10e9)
    assert np.allclose(pad.z0, 50)
    assert np.allclose(pad.s[:, 1, 0], 0.5)
    assert np.allclose(pad.s[:, 0, 1], 0.5)


def test_matched_pad_stability():
    pad = sparam.read_two_port(CASES / "pad_pi_6db.s2p")

    # S11 = S22 = 0 and S21 = S12 = 0.5, so Delta = -0.25 and K = (1 + 0.0625) / (2 * 0.25)
    assert np.allclose(abs(sparam.determinant(pad)), 0.25, rtol=1e-9)
    assert np.allclose(sparam.rollett_k(pad), 2.125, rtol=1e-9)


def test_series_resistor_stability(tmp_path):
    # A 100 ohm series resistor has S11 = S22 = 100/200 and S21 = S12 = 100/200.
    # Delta = 0.25 - 0.25 = 0 and K = (1 - 0.25 - 0.25 + 0) / (2 * 0.25) = 1.
    path = write_touchstone(tmp_path / "series_100.s2p", GRID, 0.5, 0.5, 0.5, 0.5)
    series = sparam.read_two_port(path)
    assert np.allclose(abs(sparam.determinant(series)), 0.0, atol=1e-9)
    assert np.allclose(sparam.rollett_k(series), 1.0, rtol=1e-9)


def test_matched_pad_s21_db():
    pad = sparam.read_two_port(CASES / "pad_pi_6db.s2p")

    # |S21| = 0.5 is 20 log10(0.5) = -6.0206 dB
    assert sparam.magnitude_db(pad, 2, 1, 1.8e9) == pytest.approx(-6.0206, abs=1e-4)
    assert sparam.magnitude_db(pad, 1, 2, 1.8e9) == pytest.approx(-6.0206, abs=1e-4)


def test_magnitude_interpolates_between_points(tmp_path):
    frequencies = np.array([1.6e9, 1.7e9, 1.9e9, 2.0e9])
    path = write_touchstone(tmp_path / "slope.s2p", frequencies, 0.1, [1.0, 1.0, 2.0, 2.0], 0.01, 0.1j)
    network = sparam.read_two_port(path)

    # Halfway from |S21| = 1 to 2 is 1.5, or 3.5218 dB
    assert sparam.magnitude_db(network, 2, 1, 1.8e9) == pytest.approx(3.5218, abs=1e-4)
    assert sparam.magnitude_db(network, 2, 1, 1.7e9) == pytest.approx(0.0, abs=1e-9)
    assert sparam.magnitude_db(network, 2, 2, 1.8e9) == pytest.approx(-20.0, abs=1e-9)


@pytest.mark.parametrize("frequency", [0.05e9, 10.5e9])
def test_magnitude_refuses_outside_sweep(frequency):
    pad = sparam.read_two_port(CASES / "pad_pi_6db.s2p")
    with pytest.raises(ValueError, match="outside the sweep"):
        sparam.magnitude_db(pad, 2, 1, frequency)


# Input resonance

def test_series_rlc_resonance(tmp_path):
    resistance, inductance, capacitance = 20.0, 4e-9, 2e-12
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    s11 = reflection(series_rlc(GRID, resistance, inductance, capacitance))
    path = write_touchstone(tmp_path / "series_rlc.s2p", GRID, s11, 3.0, 0.05, 0.2)

    found = sparam.input_resonance(sparam.read_two_port(path))
    print(f"series RLC: f0 {resonance / 1e6:.3f} MHz, found {found / 1e6:.3f} MHz")
    assert found == pytest.approx(resonance, rel=1e-4)


def test_resonance_takes_rising_crossing_nearest_target(tmp_path):
    # Shape the reactance to rise through zero at 1.2 and 2.1 GHz and fall through it at 1.7 GHz.
    gigahertz = GRID / 1e9
    reactance = 100 * (gigahertz - 1.2) * (gigahertz - 1.7) * (gigahertz - 2.1)
    path = write_touchstone(tmp_path / "three_crossings.s2p", GRID, reflection(50 + 1j * reactance), 3.0, 0.05, 0.2)

    found = sparam.input_resonance(sparam.read_two_port(path))
    assert found == pytest.approx(2.1e9, abs=1e6)


def test_resonance_window(tmp_path):
    gigahertz = GRID / 1e9
    reactance = 100 * (gigahertz - 1.2) * (gigahertz - 1.7) * (gigahertz - 2.1)
    path = write_touchstone(tmp_path / "three_crossings.s2p", GRID, reflection(50 + 1j * reactance), 3.0, 0.05, 0.2)
    network = sparam.read_two_port(path)

    assert sparam.input_resonance(network, low=1.0e9, high=1.9e9) == pytest.approx(1.2e9, abs=1e6)
    with pytest.raises(sparam.ResonanceError, match="between 1.3 and 1.9 GHz"):
        sparam.input_resonance(network, low=1.3e9, high=1.9e9)


def test_parallel_tank_has_no_input_resonance(tmp_path):
    # A parallel LC turns from inductive to capacitive, the wrong way for a series input match.
    omega = 2 * math.pi * GRID
    impedance = 1 / (1 / 200 + 1j * (omega * 2e-12 - 1 / (omega * 4e-9)))
    path = write_touchstone(tmp_path / "tank.s2p", GRID, reflection(impedance), 3.0, 0.05, 0.2)

    with pytest.raises(sparam.ResonanceError, match="does not cross from capacitive to inductive"):
        sparam.input_resonance(sparam.read_two_port(path))


def test_resonance_outside_window(tmp_path):
    # Resonate 1 nH with 1 pF at 5.03 GHz, beyond the default window
    s11 = reflection(series_rlc(GRID, 20.0, 1e-9, 1e-12))
    path = write_touchstone(tmp_path / "high_rlc.s2p", GRID, s11, 3.0, 0.05, 0.2)

    with pytest.raises(sparam.ResonanceError, match=r"high_rlc: Im\(Zin\) does not cross"):
        sparam.input_resonance(sparam.read_two_port(path))


# Worst over several files

def pads_with_worst_at(tmp_path, order):
    # Matched pads with |S21| = a have |Delta| = a^2 and K = (1 + a^4) / (2 a^2); the largest a is worst.
    worst = np.full(GRID.shape, 0.5)
    worst[GRID == 5e9] = 0.7
    paths = {
        "worst": write_touchstone(tmp_path / "worst.s2p", GRID, 0, worst, worst, 0),
        "mild": matched_pad(tmp_path / "mild.s2p", 0.5),
        "mildest": matched_pad(tmp_path / "mildest.s2p", 0.3),
    }
    return [sparam.read_two_port(paths[name]) for name in order]


@pytest.mark.parametrize("order", [("worst", "mild", "mildest"), ("mildest", "mild", "worst")])
def test_worst_over_files(tmp_path, order):
    networks = pads_with_worst_at(tmp_path, order)

    k_min = sparam.least_k(networks)
    assert k_min.value == pytest.approx((1 + 0.2401) / (2 * 0.49), rel=1e-6)
    assert (k_min.source, k_min.frequency) == ("worst", 5e9)

    delta_max = sparam.greatest_delta(networks)
    assert delta_max.value == pytest.approx(0.49, rel=1e-6)
    assert (delta_max.source, delta_max.frequency) == ("worst", 5e9)


@pytest.mark.parametrize("order", [("series", "pad"), ("pad", "series")])
def test_worst_k_and_delta_from_different_files(tmp_path, order):
    # The series resistor has K = 1 and Delta = 0; the 0.7 pad has K = 1.2654 and |Delta| = 0.49.
    paths = {
        "series": write_touchstone(tmp_path / "series.s2p", GRID, 0.5, 0.5, 0.5, 0.5),
        "pad": matched_pad(tmp_path / "pad.s2p", 0.7),
    }
    networks = [sparam.read_two_port(paths[name]) for name in order]

    k_min = sparam.least_k(networks)
    assert k_min.value == pytest.approx(1.0, rel=1e-6)
    assert k_min.source == "series"

    delta_max = sparam.greatest_delta(networks)
    assert delta_max.value == pytest.approx(0.49, rel=1e-6)
    assert delta_max.source == "pad"


# Bad files

def test_missing_file(tmp_path):
    path = tmp_path / "absent.s2p"
    with pytest.raises(FileNotFoundError, match="absent.s2p"):
        sparam.read_two_port(path)


@pytest.mark.parametrize(
    "name, problem",
    [
        ("truncated.s2p", "line 10: 4 numbers where a 2-port row has 9"),
        ("eight_columns.s2p", "line 8: 8 numbers where a 2-port row has 9"),
        ("not_a_number.s2p", "line 8: '5.00000Oe-01' is not a number"),
        ("nan_value.s2p", "line 8: 'nan' is not a finite number"),
        ("header_only.s2p", "no data rows"),
        ("empty.s2p", "empty file"),
        ("no_option_line.s2p", "line 5: data before any option line"),
        ("frequencies_not_increasing.s2p", "line 8: frequency 2e\\+08 does not rise above 3e\\+08"),
        ("frequency_repeated.s2p", "line 8: frequency 2e\\+08 does not rise above 2e\\+08"),
        ("one_port_data.s2p", "line 3: 3 numbers where a 2-port row has 9"),
        ("one_port.s1p", "not a 2-port Touchstone file"),
    ],
)
def test_bad_file(name, problem):
    with pytest.raises(sparam.TouchstoneError, match=problem) as error:
        sparam.read_two_port(CASES / name)
    assert name in str(error.value)
    print(error.value)


# Bench script

CODES = (0, 8, 15)
NOMINAL_S21 = 10 ** (15 / 20)
NOMINAL_S12 = 10 ** (-80 / 20)
NOMINAL_S22 = 0.2
NOMINAL_RLC = (30.0, 4e-9, 2e-12)


def make_run_folder(folder):
    """Write nine sweeps: the nominal code has an S12 of -80 dB, the others are matched pads of rising |S21|."""
    folder.mkdir()
    transmissions = iter(np.linspace(0.3, 0.65, 8))
    for ctrim in CODES:
        for itrim in CODES:
            path = folder / f"sparam_c{ctrim}_i{itrim}.s2p"
            if (ctrim, itrim) == (8, 8):
                s11 = reflection(series_rlc(GRID, *NOMINAL_RLC))
                write_touchstone(path, GRID, s11, NOMINAL_S21, NOMINAL_S12, NOMINAL_S22)
            else:
                matched_pad(path, next(transmissions))
    return folder


def run_bench(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run(
        [sys.executable, str(BENCH)], cwd=ROOT, env=environment, capture_output=True, text=True
    )
    print(result.stderr)
    return result


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        values[name] = float(value)
    return values


def test_bench_figures(tmp_path):
    result = run_bench(make_run_folder(tmp_path / "run"))
    assert result.returncode == 0, result.stderr
    assert result.stderr.count("read sparam_") == 9
    values = figures(result.stdout)
    assert list(values) == ["s21_db", "s12_db", "s11_db", "s22_db", "f_res_mhz", "k_min", "delta_max"]

    # Nominal code at 1.8 GHz, a grid point
    _, inductance, capacitance = NOMINAL_RLC
    impedance = series_rlc(np.array([1.8e9]), *NOMINAL_RLC)[0]
    assert values["s21_db"] == pytest.approx(15.0, abs=1e-4)
    assert values["s12_db"] == pytest.approx(-80.0, abs=1e-4)
    assert values["s22_db"] == pytest.approx(20 * math.log10(0.2), abs=1e-4)
    assert values["s11_db"] == pytest.approx(20 * math.log10(abs(reflection(impedance))), abs=1e-3)
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    assert values["f_res_mhz"] == pytest.approx(resonance / 1e6, rel=1e-4)

    # The 0.65 pad is worst. The nominal code's S12 S21 of 5.6e-4 keeps its K above 7 and its |Delta| below 0.2.
    assert values["k_min"] == pytest.approx((1 + 0.65**4) / (2 * 0.65**2), rel=1e-5)
    assert values["delta_max"] == pytest.approx(0.65**2, rel=1e-5)


def test_bench_missing_file(tmp_path):
    folder = make_run_folder(tmp_path / "run")
    (folder / "sparam_c15_i0.s2p").unlink()

    result = run_bench(folder)
    assert result.returncode != 0
    assert "sparam_c15_i0.s2p: no such Touchstone file" in result.stderr
    assert result.stdout == ""


def test_bench_garbled_file(tmp_path):
    folder = make_run_folder(tmp_path / "run")
    shutil.copy(CASES / "truncated.s2p", folder / "sparam_c0_i8.s2p")

    result = run_bench(folder)
    assert result.returncode != 0
    assert "sparam_c0_i8.s2p: line 10: 4 numbers where a 2-port row has 9" in result.stderr
    assert result.stdout == ""


def test_bench_without_run_folder():
    environment = {name: value for name, value in os.environ.items() if name != "SIGNOFF_DIR"}
    result = subprocess.run([sys.executable, str(BENCH)], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "SIGNOFF_DIR" in result.stderr
