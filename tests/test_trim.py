"""Trim procedure tests"""

import importlib.util
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

from kowtrim import bank_law, derive_bank_law, sparam, trim

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
TARGET = 1.8e9


def load(path):
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


trim_cases = load(CASES / "trim_cases.py")
trim_bench = load(ROOT / "benches" / "trim_bench.py")
CHIPS = trim_cases.CHIPS


def run_trim(*arguments):
    command = [sys.executable, "-m", "kowtrim.trim", *map(str, arguments)]
    print("$", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def figures(stdout):
    values = {}
    for line in stdout.splitlines():
        name, value = (part.strip() for part in line.split("="))
        values[name] = float(value)
    return values


def s2p_arguments(chip, codes):
    arguments = ["match", "--itrim", chip.itrim]
    for code in codes:
        arguments += ["--s2p", f"{code}={CASES / chip.file_name(code)}"]
    return arguments


def crossing(chip, code):
    """The rising zero of Im(Zin) nearest 1.8 GHz, from the chip's own equations."""
    grid = np.linspace(1.0e9, 3.0e9, 2001)
    reactance = chip.input_impedance(grid, code).imag
    found = [
        brentq(lambda frequency: chip.input_impedance(frequency, code).imag, grid[k], grid[k + 1], xtol=1.0)
        for k in range(len(grid) - 1)
        if reactance[k] < 0 <= reactance[k + 1]
    ]
    return min(found, key=lambda frequency: abs(frequency - TARGET))


def brute_force_code(chip, codes=range(16)):
    return min(codes, key=lambda code: abs(crossing(chip, code) - TARGET))


def network(frequencies, impedance, name="synthetic"):
    s11 = (impedance - 50) / (impedance + 50)
    s = np.zeros((len(frequencies), 2, 2), dtype=complex)
    s[:, 0, 0] = s11
    s[:, 1, 0] = 5
    return skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=50, name=name)


# Generated cases

def test_cases_are_the_generators_output(tmp_path):
    subprocess.run([sys.executable, str(CASES / "trim_cases.py"), "--output", str(tmp_path)], check=True)
    written = sorted(path.name for path in tmp_path.iterdir())
    committed = sorted(path.name for path in CASES.glob("trim_*") if path.name != "trim_cases.py")
    assert written == committed
    for name in written:
        assert (tmp_path / name).read_text() == (CASES / name).read_text(), name


# Series RLC fit

def test_fit_recovers_a_series_rlc():
    resistance, inductance, capacitance = 45.0, 14e-9, 0.55e-12
    frequencies = np.linspace(1.4e9, 2.3e9, 181)
    omega = 2 * np.pi * frequencies
    impedance = resistance + 1j * (omega * inductance - 1 / (omega * capacitance))

    fit = trim.fit_series_rlc(network(frequencies, impedance))
    assert fit.resistance == pytest.approx(resistance, rel=1e-6)
    assert fit.inductance == pytest.approx(inductance, rel=1e-6)
    assert fit.capacitance == pytest.approx(capacitance, rel=1e-6)
    assert fit.resonance == pytest.approx(1 / (2 * math.pi * math.sqrt(inductance * capacitance)), rel=1e-6)


def test_fit_needs_points_near_the_resonance():
    # Sweep in 50 MHz steps, which leaves three points within 4% of 1.81 GHz
    frequencies = np.arange(1.4e9, 2.3e9 + 1, 50e6)
    omega = 2 * np.pi * frequencies
    capacitance = 1 / ((2 * math.pi * 1.81e9) ** 2 * 14e-9)
    impedance = 50 + 1j * (omega * 14e-9 - 1 / (omega * capacitance))
    with pytest.raises(trim.TrimError, match="synthetic: 3 points within 4% of the resonance at 1810.1 MHz"):
        trim.fit_series_rlc(network(frequencies, impedance))


# Bank law

CODES = range(16)


def test_bank_units_follow_the_law():
    assert sorted(bank_law.DEPARTURE) == list(CODES)
    for code in CODES:
        assert trim.bank_units(code) == 12 + code + bank_law.DEPARTURE[code]

    # Hold the departure of the end codes one code past either end
    assert trim.bank_units(-1) == 11 + bank_law.DEPARTURE[0]
    assert trim.bank_units(16) == 28 + bank_law.DEPARTURE[15]


def test_drawn_bank_steps_short_at_its_msb():
    steps = [trim.bank_units(code + 1) - trim.bank_units(code) for code in range(15)]
    print("steps " + " ".join(f"{step:.3f}" for step in steps))
    assert steps[7] < 0.1
    assert all(step > 0.3 for number, step in enumerate(steps) if number != 7)


def test_law_is_the_generators_output_of_its_resonances():
    law = derive_bank_law.departures(bank_law.RESONANCE_HZ)
    for code in CODES:
        assert law[code] == pytest.approx(bank_law.DEPARTURE[code], abs=1e-4)


def impedance_rows(units, unit=140e-15, gate=0.9e-12, inductance=11.8e-9, resistance=51.0):
    """The series RLC input at every code of a bank with the given units, as the curves bench writes it."""
    frequencies = np.linspace(1e9, 3e9, 401)
    omega = 2 * np.pi * frequencies
    written = {}
    for code in CODES:
        capacitance = 1 / (1 / (unit * units[code]) + 1 / gate)
        reactance = omega * inductance - 1 / (omega * capacitance)
        rows = [f" {f:.8e} {resistance:.8e} {x:.8e} " for f, x in zip(frequencies, reactance)]
        written[code] = "\n".join([" frequency       zin_real        zin_imag        ", *rows]) + "\n"
    return written


def curves_run(tmp_path, units, corner="tt_1v20_27c"):
    folder = tmp_path / "run" / "spec" / "curves" / corner
    folder.mkdir(parents=True)
    for code, text in impedance_rows(units).items():
        (folder / f"zin_c{code}.txt").write_text(text)
    (folder / "run.log").write_text("")
    (folder / "cells.spice").write_text("* The cells of bench curves\n* lna_core, extracted by Magic\n")
    return folder


def run_law(*arguments):
    command = [sys.executable, "-m", "kowtrim.derive_bank_law", *map(str, arguments)]
    print("$", " ".join(command[1:]))
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def written_law(tmp_path, units):
    curves_run(tmp_path, units)
    output = tmp_path / "law.py"
    result = run_law("write", tmp_path / "run", "--output", output)
    assert result.returncode == 0, result.stderr
    assert "Generated by python3 -m kowtrim.derive_bank_law write" in output.read_text()
    return load(output).DEPARTURE


def test_even_bank_has_no_departure(tmp_path):
    law = written_law(tmp_path, {code: 12 + code for code in CODES})
    assert all(law[code] == pytest.approx(0, abs=2e-4) for code in CODES)


def test_msb_one_unit_short_is_found(tmp_path):
    # Give codes 7 and 8 the same units, which leaves d(8) exactly one below d(7) whatever U and Cg the law takes
    law = written_law(tmp_path, {code: 12 + code - (code >= 8) for code in CODES})
    assert law[8] - law[7] == pytest.approx(-1, abs=2e-3)


def test_law_predicts_the_bank_it_came_from(tmp_path):
    # Shorten bit 2 by 0.4 and bit 3 by 0.7 units
    units = {code: 12 + code - 0.4 * (code >> 2 & 1) - 0.7 * (code >> 3 & 1) for code in CODES}
    law = written_law(tmp_path, units)

    # Check that 1/B of the law is a scale and an offset of the true 1/B, which the match step absorbs
    true = np.array([1 / units[code] for code in CODES])
    derived = np.array([1 / (12 + code + law[code]) for code in CODES])
    columns = np.column_stack([true, np.ones(len(true))])
    coefficients, *_ = np.linalg.lstsq(columns, derived, rcond=None)
    assert np.max(abs(columns @ coefficients / derived - 1)) < 2e-5

    # Check that the short steps are those into codes 4, 8 and 12
    steps = [1 + law[code + 1] - law[code] for code in range(15)]
    assert [code + 1 for code, step in enumerate(steps) if step < 0.9] == [4, 8, 12]


def test_committed_law_comes_back(tmp_path):
    law = written_law(tmp_path, {code: trim.bank_units(code) for code in CODES})
    for code in CODES:
        assert law[code] == pytest.approx(bank_law.DEPARTURE[code], abs=2e-3)


@pytest.mark.parametrize(
    "spoil, problem",
    [
        (lambda folder: (folder / "zin_c9.txt").unlink(), "zin_c9.txt: no such file"),
        (lambda folder: (folder / "run.log").unlink(), "run.log: no such file"),
        (
            lambda folder: (folder / "cells.spice").write_text("* lna_core, from its schematic\n"),
            "cells.spice: no line .* so the run was not made on the extracted core",
        ),
        (lambda folder: (folder / "zin_c3.txt").write_text(""), "zin_c3.txt: the first line does not read"),
        (
            lambda folder: (folder / "zin_c4.txt").write_text(
                (folder / "zin_c4.txt").read_text().replace("e+09", "e+O9", 1)
            ),
            "zin_c4.txt: line 2: .* does not hold numbers only",
        ),
        (
            lambda folder: (folder / "zin_c5.txt").write_text((folder / "zin_c5.txt").read_text() + " 3e9 nan 1\n"),
            "zin_c5.txt: line 403: .* is not finite",
        ),
        (
            lambda folder: (folder / "zin_c6.txt").write_text((folder / "zin_c6.txt").read_text() + " 3.1e9 50\n"),
            "zin_c6.txt: line 403: 2 fields where the table has 3",
        ),
        (
            lambda folder: (folder / "zin_c7.txt").write_text((folder / "zin_c7.txt").read_text() + " 2e9 50 0\n"),
            "zin_c7.txt: the frequencies do not rise",
        ),
    ],
)
def test_spoiled_curves_run_is_refused(tmp_path, spoil, problem):
    spoil(curves_run(tmp_path, {code: 12 + code for code in CODES}))
    output = tmp_path / "law.py"
    result = run_law("write", tmp_path / "run", "--output", output)
    assert result.returncode != 0
    assert re.search(problem, result.stderr)
    assert not output.exists()


def test_run_without_the_typical_corner_is_refused(tmp_path):
    curves_run(tmp_path, {code: 12 + code for code in CODES}, corner="ss_1v08_85c")
    result = run_law("write", tmp_path / "run", "--output", tmp_path / "law.py")
    assert result.returncode != 0
    assert "holds no curves run at tt_1v20_27c" in result.stderr


def resonance_curve(folder, inductance, units, unit=140e-15, gate=0.9e-12):
    folder.mkdir(parents=True)
    lines = ["ctrim f_res_hz"]
    for code in CODES:
        capacitance = 1 / (1 / (unit * units(code)) + 1 / gate)
        lines.append(f"{code} {1 / (2 * math.pi * math.sqrt(inductance * capacitance)):.6e}")
    (folder / "resonance_curve.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize(
    "inductance, other, nearest",
    [
        # Code 8 below 1.8 GHz, so the other file is at code 4, and code 6 nearest, above
        (11.72e-9, 4, 6),
        # Code 8 above 1.8 GHz, so the other file is at code 12, and code 9 nearest, below
        (11.44e-9, 12, 9),
    ],
)
def test_check_finds_the_nearest_code_on_the_law(tmp_path, inductance, other, nearest):
    resonance_curve(tmp_path / "spec" / "curves" / "ff_1v32_m40c", inductance, trim.bank_units)
    result = run_law("check", tmp_path, "--corner", "ff_1v32_m40c")
    assert result.returncode == 0, result.stderr
    assert f"ff_1v32_m40c: codes 8 and {other}" in result.stdout
    assert re.search(f"chooses CTRIM {nearest} .*the nearest code is {nearest} ", result.stdout)


def test_check_reports_a_miss(tmp_path):
    # Step the chip evenly, so that the bank law misplaces the codes next to the MSB
    resonance_curve(tmp_path / "spec" / "curves" / "ff_1v32_m40c", 11.64e-9, lambda code: 12 + code)
    result = run_law("check", tmp_path, "--corner", "ff_1v32_m40c")
    assert result.returncode != 0
    assert "misses the nearest code at ff_1v32_m40c" in result.stderr


@pytest.mark.parametrize(
    "text, problem",
    [
        (None, "resonance_curve.txt: no such file"),
        ("ctrim f_res_hz\n0 1.9e9\n", "codes \\[0\\] where the bank has 0 to 15"),
        ("ctrim f_res_hz\n" + "".join(f"{code} 1.8e9\n" for code in [0, *range(15)]), "code 0 is not a whole code"),
        ("ctrim f_res_hz\n0.5 1.9e9\n", "code 0.5 is not a whole code"),
        ("ctrim f_res_hz\n0 \n", "line 2: 1 fields where the table has 2"),
    ],
)
def test_check_refuses_a_spoiled_curve(tmp_path, text, problem):
    folder = tmp_path / "spec" / "curves" / "ff_1v32_m40c"
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "resonance_curve.txt").write_text(text)
    result = run_law("check", tmp_path, "--corner", "ff_1v32_m40c")
    assert result.returncode != 0
    assert re.search(problem, result.stderr)


# Gate and bank separation

def fits_of(unit, gate, inductance, codes):
    fits = {}
    for code in codes:
        capacitance = 1 / (1 / (unit * trim.bank_units(code)) + 1 / gate)
        fits[code] = trim.SeriesRLC(50.0, inductance, capacitance)
    return fits


@pytest.mark.parametrize("codes", [(8, 4), (4, 8), (8, 12), (12, 4, 8)])
def test_separation_recovers_unit_and_gate(codes):
    match = trim.separate_gate(fits_of(110e-15, 0.55e-12, 13.9e-9, codes))
    assert match.unit == pytest.approx(110e-15, rel=1e-9)
    assert match.gate == pytest.approx(0.55e-12, rel=1e-9)
    assert match.inductance == pytest.approx(13.9e-9, rel=1e-12)


@pytest.mark.xfail(
    strict=True,
    reason="the drawn bank's MSB adds less than its three lower bits together, so its law puts code 8 above code 7 in "
    "resonance, as the extracted core does at tt_1v20_27c",
)
def test_resonance_falls_as_the_code_rises():
    match = trim.InputMatch(110e-15, 0.55e-12, 13.9e-9)
    resonances = [match.resonance(code) for code in range(16)]
    assert all(higher < lower for lower, higher in zip(resonances, resonances[1:]))


def test_separation_refuses_a_rising_resonance():
    fits = fits_of(110e-15, 0.55e-12, 13.9e-9, (4, 8))
    fits[4], fits[8] = fits[8], fits[4]
    with pytest.raises(trim.TrimError, match="does not fall as CTRIM rises"):
        trim.separate_gate(fits)


# Known minimum over the sixteen codes

@pytest.mark.parametrize(
    "chip, codes",
    [
        ("typical", (8, 4)),
        ("typical", (4, 8)),
        ("typical", (8, 12)),
        ("typical", (12, 4, 8)),
        ("high", (8, 12)),
        ("high", (12, 8)),
        ("msb", (8, 4)),
        ("msb", (4, 8)),
    ],
)
def test_match_finds_the_brute_force_code(chip, codes):
    chip = CHIPS[chip]
    best = brute_force_code(chip)
    print(f"{chip.name}: brute force code {best}, {crossing(chip, best) / 1e6:.2f} MHz")

    result = run_trim(*s2p_arguments(chip, codes))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["ctrim_code"] == best
    assert values["saturated"] == 0
    assert values["f_res_mhz"] == pytest.approx(crossing(chip, best) / 1e6, rel=2e-3)


def test_typical_and_high_chips_need_different_codes():
    assert brute_force_code(CHIPS["typical"]) == 6
    assert brute_force_code(CHIPS["high"]) == 11


def even_law_code(fits):
    """The code that one equal unit a code, 12 + c, would choose from the same fits."""
    codes = sorted(fits)
    inductance = np.mean([fits[code].inductance for code in codes])
    elastances = [(2 * math.pi * fits[code].resonance) ** 2 * inductance for code in codes]
    columns = np.column_stack([[1 / (12 + code) for code in codes], np.ones(len(codes))])
    (inverse_unit, inverse_gate), *_ = np.linalg.lstsq(columns, elastances, rcond=None)

    def resonance(code):
        return math.sqrt((inverse_unit / (12 + code) + inverse_gate) / inductance) / (2 * math.pi)

    return trim.nearest_code(resonance, TARGET)[0]


def test_msb_chip_needs_the_bank_law():
    chip = CHIPS["msb"]
    fits = {code: trim.fit_series_rlc(sparam.read_two_port(CASES / chip.file_name(code))) for code in (8, 4)}
    print(", ".join(f"code {code} {crossing(chip, code) / 1e6:.2f} MHz" for code in (6, 7, 8)))

    # Check that 1.8 GHz lies nearest code 6, which one equal unit a code misses
    assert brute_force_code(chip) == 6
    assert even_law_code(fits) == 7
    assert trim.trim_match(fits).code == 6


def test_resonance_needing_code_17_clamps_to_15():
    chip = CHIPS["beyond15"]
    assert brute_force_code(chip, range(25)) == 17
    assert brute_force_code(chip) == 15

    result = run_trim(*s2p_arguments(chip, (8, 12)))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert (values["ctrim_code"], values["saturated"]) == (15, 1)
    assert values["f_res_mhz"] == pytest.approx(crossing(chip, 15) / 1e6, rel=2e-3)


def test_resonance_below_code_0_clamps_to_0():
    chip = CHIPS["below0"]
    assert brute_force_code(chip, range(-6, 16)) == -2
    assert brute_force_code(chip) == 0

    result = run_trim(*s2p_arguments(chip, (4, 8)))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert (values["ctrim_code"], values["saturated"]) == (0, 1)
    assert values["f_res_mhz"] == pytest.approx(crossing(chip, 0) / 1e6, rel=2e-3)


def test_last_code_in_range_is_not_saturated():
    # 1.8 GHz lies between the predicted resonances of codes 14 and 15, nearer 15
    match = trim.InputMatch(110e-15, 0.55e-12, 13.9e-9)
    frequency = 0.3 * match.resonance(14) + 0.7 * match.resonance(15)
    fits = fits_of(110e-15, 0.55e-12, 13.9e-9, (8, 12))
    result = trim.trim_match(fits, frequency)
    assert (result.code, result.saturated) == (15, False)


# Bias step

@pytest.mark.parametrize(
    "points, code, saturated, expected_ma",
    [
        # Idd(c) = 12 mA (14.2 + c) / 22.2, so 13.3 mA needs code 10.41
        (["8=0.012"], 10, 0, 12 * 24.2 / 22.2),
        # Idd(c) = 11 mA (14.2 + c) / 19.2, so 13.3 mA needs code 9.02
        (["5=0.011"], 9, 0, 11 * 23.2 / 19.2),
        # 0.5 mA a code from 12 mA at code 8, so 13.3 mA needs code 10.6
        (["8=0.012", "10=0.013"], 11, 0, 13.5),
        (["10=0.013", "8=0.012"], 11, 0, 13.5),
        # 22.2 (13.3 / 10.15) - 14.2 = 14.89, the last code in range
        (["8=0.01015"], 15, 0, 10.15 * 29.2 / 22.2),
        # 22.2 (13.3 / 9) - 14.2 = 18.61
        (["8=0.009"], 15, 1, 9 * 29.2 / 22.2),
        # 22.2 (13.3 / 25) - 14.2 = -2.39
        (["8=0.025"], 0, 1, 25 * 14.2 / 22.2),
    ],
)
def test_bias_code(points, code, saturated, expected_ma):
    arguments = ["bias"]
    for point in points:
        arguments += ["--idd", point]
    result = run_trim(*arguments)
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["itrim_code"] == code
    assert values["saturated"] == saturated
    assert values["idd_expected_ma"] == pytest.approx(expected_ma, rel=1e-5)


def test_bias_target_option():
    # Idd(c) = 12 mA (14.2 + c) / 22.2, so 12.6 mA needs code 9.11
    result = run_trim("bias", "--idd", "8=0.012", "--target", "12.6e-3")
    assert figures(result.stdout)["itrim_code"] == 9


def test_two_points_give_another_code_than_one():
    one = trim.trim_bias({8: 0.012})
    two = trim.trim_bias({8: 0.012, 10: 0.013})
    assert (one.code, two.code) == (10, 11)


# Refused arguments

@pytest.mark.parametrize(
    "arguments, problem",
    [
        (["bias", "--idd", "16=0.012"], "code 16 lies outside 0 to 15"),
        (["bias", "--idd=-1=0.012"], "code -1 lies outside 0 to 15"),
        (["bias", "--idd", "8=0.012", "--idd", "8=0.013"], "code 8 given twice"),
        (["bias", "--idd", "8:0.012"], "'8:0.012' does not read CODE=AMPS"),
        (["bias", "--idd", "8="], "'8=' does not read CODE=AMPS"),
        (["bias", "--idd", "eight=0.012"], "'eight' is not a whole code"),
        (["bias", "--idd", "8=abc"], "'abc' is not a number"),
        (["bias", "--idd", "8=nan"], "'nan' is not a positive number"),
        (["bias", "--idd", "8=-0.012"], "'-0.012' is not a positive number"),
        (["bias", "--idd", "4=0.011", "--idd", "8=0.012", "--idd", "12=0.013"], "3 points"),
        (["bias", "--idd", "8=0.013", "--idd", "10=0.012"], "does not rise with the code"),
        (["match", "--itrim", "16", "--s2p", "8=a.s2p", "--s2p", "4=b.s2p"], "code 16 lies outside 0 to 15"),
        (["match", "--itrim", "8", "--s2p", "8=a.s2p", "--s2p", "8=b.s2p"], "code 8 given twice"),
        (["match", "--itrim", "8", "--s2p", "8=a.s2p"], "two or more CTRIM codes"),
        (["match", "--itrim", "8", "--s2p", "a.s2p", "--s2p", "4=b.s2p"], "'a.s2p' does not read CODE=FILE"),
    ],
)
def test_refused_arguments(arguments, problem):
    result = run_trim(*arguments)
    assert result.returncode != 0
    assert problem in result.stderr
    assert result.stdout == ""


# Refused files

def test_files_at_another_itrim_are_refused():
    chip = CHIPS["typical"]
    arguments = s2p_arguments(chip, (8, 4))
    arguments[2] = 13
    result = run_trim(*arguments)
    assert result.returncode != 0
    assert f"{chip.file_name(8)}: line 4: the file names ITRIM 8, but --itrim is 13" in result.stderr
    assert result.stdout == ""


def test_file_given_as_another_ctrim_is_refused():
    chip = CHIPS["typical"]
    result = run_trim(
        "match", "--itrim", 8,
        "--s2p", f"8={CASES / chip.file_name(8)}",
        "--s2p", f"4={CASES / chip.file_name(12)}",
    )
    assert result.returncode != 0
    assert f"{chip.file_name(12)}: line 4: the file names CTRIM 12, but it was given as code 4" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize(
    "name, problem",
    [
        ("trim_truncated.s2p", "line 97: 4 numbers where a 2-port row has 9"),
        ("trim_not_a_number.s2p", "line 47: '1.60000Oe\\+09' is not a number"),
        ("trim_one_port_data.s2p", "line 7: 3 numbers where a 2-port row has 9"),
        ("trim_one_port.s1p", "not a 2-port Touchstone file"),
        ("trim_absent.s2p", "no such Touchstone file"),
        ("trim_no_code_line.s2p", "no '! CTRIM c ITRIM i' line"),
        ("trim_bad_code_line.s2p", "line 4: '! CTRIM eight ITRIM 8' does not hold two whole codes"),
        ("trim_two_code_lines.s2p", "line 5: a second code line \\(first on line 4\\)"),
    ],
)
@pytest.mark.parametrize("position", ["first", "second"])
def test_bad_file_is_refused(name, problem, position):
    good = f"4={CASES / CHIPS['typical'].file_name(4)}"
    bad = f"8={CASES / name}"
    files = [bad, good] if position == "first" else [good, bad]
    result = run_trim("match", "--itrim", 8, "--s2p", files[0], "--s2p", files[1])
    assert result.returncode != 0
    assert result.stdout == ""
    error = next(line for line in result.stderr.splitlines() if "error:" in line)
    assert name in error
    assert re.search(problem, error)


# Bench script

def ngspice_output(stdout, stderr="", returncode=0):
    return subprocess.CompletedProcess(["ngspice"], returncode, stdout, stderr)


def test_bench_reads_echoed_results():
    done = ngspice_output(
        "Doing analysis at TEMP = 27.000000\n"
        "idd_avg             =  1.327772e-02 from=  9.000000e-07 to=  1.000000e-06\n"
        "result idd_avg = 0.01327772\n"
        "result idd_op_ma = 13.2938\n"
        "result idd_op_ma = 13.4807\n"
    )
    results = trim_bench.read_results("reset", done, "trim_reset.log")
    assert results == {"idd_avg": [0.01327772], "idd_op_ma": [13.2938, 13.4807]}
    assert trim_bench.single(results, "idd_avg", "reset") == 0.01327772
    with pytest.raises(trim_bench.BenchError, match="printed 2 values of idd_op_ma"):
        trim_bench.single(results, "idd_op_ma", "reset")
    with pytest.raises(trim_bench.BenchError, match="printed 0 values of f_res"):
        trim_bench.single(results, "f_res", "reset")


@pytest.mark.parametrize(
    "stdout, stderr, returncode, problem",
    [
        (" meas ac f_res when reactance=0 rise=1 failed!\nresult f_res = \n", "", 0, "failed!"),
        ("result f_res = \n", "Error: &f_res: no such variable.\n", 0, "no such variable"),
        ("result s11_db = 1e-3\n", "", 1, "exit code 1"),
        ("Warning: singular matrix\ntimestep too small\n", "", 0, "timestep too small"),
        ("result s11_db = nan\n", "", 0, "printed 's11_db = nan'"),
    ],
)
def test_bench_refuses_a_failed_run(stdout, stderr, returncode, problem):
    with pytest.raises(trim_bench.BenchError, match=re.escape(problem)) as error:
        trim_bench.read_results("trimmed", ngspice_output(stdout, stderr, returncode), "trim_trimmed.log")
    assert "ngspice run trimmed" in str(error.value)


def test_bench_code_line_is_read_by_the_procedure(tmp_path):
    # Take a file that ngspice's wrs2p wrote
    path = tmp_path / "trim_c12_i9.s2p"
    path.write_text((CASES / "pad_pi_6db.s2p").read_text())
    trim_bench.add_code_line(path, 12, 9)

    lines = path.read_text().splitlines()
    assert lines[3] == "! CTRIM 12 ITRIM 9"
    assert lines[4].startswith("# Hz")
    assert trim.code_line(path) == (4, 12, 9)
    assert len(sparam.read_two_port(path).f) == 100


def test_bench_without_signoff_environment(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    command = [sys.executable, str(ROOT / "benches" / "trim_bench.py")]
    result = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST not set" in result.stderr
    assert result.stdout == ""
