"""Touchstone view tests"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf

from kowtrim import views
from kowtrim.noise_parameters import NoiseParameters
from kowtrim.views import ViewError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TRIM_RUN = CASES / "views_trim_run"
VALUES = CASES / "views_values.csv"
GRID = np.linspace(0.1e9, 10e9, 991)
NOISE_GRID = np.linspace(1.6e9, 2.0e9, 9)
COMMENTS = [
    "kowtrim_lna two-port view at tt_1v20_27c, written by the views tests",
    "corner tt_1v20_27c: process tt, VDD 1.2 V, 27 C",
    "mode high gain",
    "CTRIM 6 ITRIM 8",
]


def amplifier(frequencies):
    """A two-port whose terms all move with frequency."""
    turn = np.exp(-1j * 2 * math.pi * frequencies / 4e9)
    s = np.empty((len(frequencies), 2, 2), dtype=complex)
    s[:, 0, 0] = 0.1 * turn
    s[:, 1, 0] = 6.3 * turn**2
    s[:, 0, 1] = 1e-4 * turn
    s[:, 1, 1] = 0.3 / turn
    return s


def noise(frequency):
    """Noise parameters that move across the noise band."""
    offset = (frequency - 1.8e9) / 0.2e9
    return NoiseParameters(
        fmin=10 ** ((1.86 + 0.19 * offset) / 10),
        y_opt=complex(0.009 + 0.001 * offset, -0.002 * offset),
        rn=22.0 + offset,
    )


def write(tmp_path, comments=COMMENTS):
    parameters = [noise(frequency) for frequency in NOISE_GRID]
    return views.write_view(tmp_path / "view.s2p", GRID, amplifier(GRID), NOISE_GRID, parameters, comments)


def noise_at(network, frequency):
    # Outside the noise block scikit-rf gives nan, which numpy warns of
    k = int(np.argmin(abs(network.f - frequency)))
    assert network.f[k] == frequency
    with np.errstate(invalid="ignore", divide="ignore"):
        return network.nfmin[k], network.g_opt[k], network.rn[k], network.nf(50.0)[k]


# Writer read back by scikit-rf

def test_written_view_reads_back_in_scikit_rf(tmp_path):
    path = write(tmp_path)
    network = skrf.Network(str(path))
    assert network.nports == 2
    assert np.allclose(network.f, GRID)
    assert np.allclose(network.s, amplifier(GRID), rtol=1e-8, atol=1e-12)
    assert network.noisy
    assert np.allclose(network.noise_freq.f, NOISE_GRID)

    for frequency in NOISE_GRID:
        known = noise(frequency)
        nfmin, gamma_opt, rn, nf_50 = noise_at(network, frequency)
        print(f"{frequency / 1e9:.2f} GHz: NFmin {10 * math.log10(nfmin):.4f} dB, F(50) {nf_50:.6f}")
        assert nfmin == pytest.approx(known.fmin, rel=1e-6)
        assert gamma_opt == pytest.approx(known.gamma_opt(), abs=2e-6)
        assert rn == pytest.approx(known.rn, rel=1e-5)
        assert nf_50 == pytest.approx(known.factor(1 / 50.0), rel=1e-5)


def test_noise_figure_into_50_ohm_at_1g8(tmp_path):
    network = skrf.Network(str(write(tmp_path)))
    known = noise(1.8e9)

    # F = Fmin + Rn/Gs |Ys - Yopt|^2 at Ys = 1/50
    by_hand = known.fmin + known.rn / 0.02 * abs(0.02 - known.y_opt) ** 2
    assert noise_at(network, 1.8e9)[3] == pytest.approx(by_hand, rel=1e-5)


def test_written_view_reads_back_with_its_comments(tmp_path):
    view = views.read_view(write(tmp_path))
    assert (view.corner, view.mode, view.ctrim, view.itrim) == ("tt_1v20_27c", "high gain", 6, 8)
    assert len(view.network.f) == len(GRID)
    assert len(view.network.noise_freq.f) == len(NOISE_GRID)


def test_writer_refuses_noise_beyond_the_sweep(tmp_path):
    parameters = [noise(frequency) for frequency in NOISE_GRID]
    with pytest.raises(ViewError, match="noise frequencies do not start inside"):
        views.write_view(tmp_path / "view.s2p", GRID[:50], amplifier(GRID[:50]), NOISE_GRID, parameters, COMMENTS)


def test_writer_refuses_missing_noise(tmp_path):
    with pytest.raises(ViewError, match="0 noise parameter sets for 9 frequencies"):
        views.write_view(tmp_path / "view.s2p", GRID, amplifier(GRID), NOISE_GRID, [], COMMENTS)


# Views read from the cases

def test_good_case():
    view = views.read_view(CASES / "view_good.s2p")
    assert (view.corner, view.mode, view.ctrim, view.itrim) == ("tt_1v20_27c", "high gain", 6, 8)
    nfmin, gamma_opt, rn, _ = noise_at(view.network, 1.8e9)
    assert 10 * math.log10(nfmin) == pytest.approx(1.86, abs=1e-9)
    assert abs(gamma_opt) == pytest.approx(0.375, abs=1e-9)
    assert rn == pytest.approx(22.0, rel=1e-9)


@pytest.mark.parametrize(
    "name, problem",
    [
        ("view_no_noise.s2p", "5 S-parameter rows and 0 noise rows"),
        ("view_noise_short_row.s2p", "line 17: 4 numbers where a noise row has 5"),
        ("view_s_row_in_noise.s2p", "line 18: 9 numbers where a noise row has 5"),
        ("view_noise_falls.s2p", "line 17: frequency 1.8e\\+09 does not rise"),
        ("view_gamma_above_one.s2p", "line 16: noise row .* is out of range"),
        ("view_not_a_number.s2p", "line 11: .* holds a field that is not a number"),
        ("view_magnitude_angle.s2p", "line 7: option line '# Hz S MA R 50' is not '# Hz S RI R 50'"),
        ("view_no_mode.s2p", "0 comment lines of the form '! mode ...'"),
        ("view_two_code_lines.s2p", "2 comment lines of the form '! CTRIM c ITRIM i'"),
        ("view_absent.s2p", "no such view"),
    ],
)
def test_bad_view(name, problem):
    with pytest.raises(ViewError, match=problem) as error:
        views.read_view(CASES / name)
    print(error.value)


# Codes

def test_codes_from_a_finished_trim():
    codes = views.codes_from_trim_run(TRIM_RUN, "tt_1v20_27c")
    assert (codes.ctrim, codes.itrim) == (6, 8)
    assert codes.source == str(TRIM_RUN / "spec" / "trim" / "tt_1v20_27c")


@pytest.mark.parametrize(
    "corner, problem",
    [
        ("ss_1v08_85c", "no ctrim_code and itrim_code lines, so the trim did not finish"),
        ("ff_1v32_m40c", "ctrim_code = 16 is no code from 0 to 15"),
        ("ss_1v08_m40c", "no trim run at ss_1v08_m40c"),
    ],
)
def test_codes_from_a_bad_trim_run(corner, problem):
    with pytest.raises(ViewError, match=problem):
        views.codes_from_trim_run(TRIM_RUN, corner)


def run_codes(tmp_path, *arguments):
    out = tmp_path / "trim_codes.txt"
    command = [sys.executable, "-m", "kowtrim.views", "codes", "--trim-run", str(TRIM_RUN), "--out", str(out)]
    result = subprocess.run(command + list(arguments), cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result, out


def test_codes_table_from_run_and_command_line(tmp_path):
    result, out = run_codes(tmp_path, "--corners", "tt_1v20_27c,ss_1v08_85c", "--codes", "ss_1v08_85c=7,9")
    assert result.returncode == 0
    assert "ss_1v08_85c: CTRIM 7 ITRIM 9, given on the command line" in result.stdout
    assert views.read_codes(out, "tt_1v20_27c") == views.Codes(
        "tt_1v20_27c", 6, 8, str(TRIM_RUN / "spec" / "trim" / "tt_1v20_27c")
    )
    assert views.read_codes(out, "ss_1v08_85c") == views.Codes("ss_1v08_85c", 7, 9, views.GIVEN)


def test_codes_table_fails_without_codes(tmp_path):
    result, out = run_codes(tmp_path, "--corners", "tt_1v20_27c,ss_1v08_m40c")
    assert result.returncode != 0
    assert "no trim run at ss_1v08_m40c" in result.stderr
    assert "TRIM_CODES='ss_1v08_m40c=CTRIM,ITRIM'" in result.stderr
    assert not out.exists()


@pytest.mark.parametrize(
    "given, problem",
    [
        ("tt_1v20_27c=6", "does not read CORNER=CTRIM,ITRIM"),
        ("tt_1v20_27c=6,16", "does not read CORNER=CTRIM,ITRIM with codes from 0 to 15"),
        ("ff_1v32_m40c=6,8", "codes given for ff_1v32_m40c, which is not among the corners"),
    ],
)
def test_codes_table_refuses_bad_codes(tmp_path, given, problem):
    result, out = run_codes(tmp_path, "--corners", "tt_1v20_27c", "--codes", given)
    assert result.returncode != 0
    assert problem in result.stderr
    assert not out.exists()


def test_codes_table_refuses_missing_and_garbled_rows(tmp_path):
    path = tmp_path / "trim_codes.txt"
    with pytest.raises(ViewError, match="no codes table"):
        views.read_codes(path, "tt_1v20_27c")
    path.write_text("corner ctrim itrim source\ntt_1v20_27c 6 8 given\nss_1v08_85c 7 given\n")
    with pytest.raises(ViewError, match="line 3: 'ss_1v08_85c 7 given' does not read"):
        views.read_codes(path, "tt_1v20_27c")
    path.write_text("corner ctrim itrim source\ntt_1v20_27c 6 8 given\n")
    with pytest.raises(ViewError, match="0 rows for ss_1v08_85c"):
        views.read_codes(path, "ss_1v08_85c")


def test_netlist_lines_skip_the_title():
    lines = views.netlist_lines(TRIM_RUN / "spec" / "trim" / "tt_1v20_27c" / "cells.spice")
    assert lines == ["r1 a b 1k"]


# Sign-off figures

def test_signed_figure():
    assert views.signed_figure(VALUES, "s21", "tt_1v20_27c") == pytest.approx(16.0723)
    assert views.signed_figure(VALUES, "s21", "ss_1v08_85c") == pytest.approx(13.8912)


@pytest.mark.parametrize(
    "row, corner, problem",
    [
        ("nf", "tt_1v20_27c", "2 values of row nf at tt_1v20_27c"),
        ("s21", "ff_1v32_m40c", "0 values of row s21 at ff_1v32_m40c"),
        ("bias_trimmed", "tt_1v20_27c", "0 values of row bias_trimmed"),
        ("power", "tt_1v20_27c", "row power at tt_1v20_27c reads 'n/a'"),
    ],
)
def test_bad_signed_figure(row, corner, problem):
    with pytest.raises(ViewError, match=problem):
        views.signed_figure(VALUES, row, corner)


def test_missing_signed_values(tmp_path):
    with pytest.raises(ViewError, match="no sign-off values"):
        views.signed_figure(tmp_path / "values.csv", "s21", "tt_1v20_27c")


# Generated cases

def test_cases_are_their_generators_output(tmp_path):
    subprocess.run([sys.executable, str(CASES / "view_cases.py"), "--output", str(tmp_path)], check=True)
    written = sorted(path.relative_to(tmp_path) for path in tmp_path.rglob("*") if path.is_file())
    assert written
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name
