"""Trim procedure tests"""

import importlib.util
import math
import os
import re
import subprocess
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest
import skrf
from scipy.optimize import brentq

from kowtrim import sparam, trim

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
TYPICAL = CHIPS["typical"]
SHUNT_CHIP = CHIPS["shunt"]


def test_law_counts_on_and_off_cells():
    law = trim.BANK
    assert law.series_units(0) == pytest.approx(law.fixed + law.coupling * 15)
    assert law.series_units(8) == pytest.approx(law.fixed + 8 + law.coupling * 7)
    assert law.series_units(15) == pytest.approx(law.fixed + 15)
    assert law.shunt_units(0) == pytest.approx(law.shunt * 15)
    assert law.shunt_units(8) == pytest.approx(law.shunt * 7)
    assert law.shunt_units(15) == 0

    # Check that codes past either end move only the on cells
    assert law.series_units(-1) == pytest.approx(law.fixed - 1 + law.coupling * 15)
    assert law.shunt_units(-1) == pytest.approx(law.shunt * 15)
    assert law.series_units(16) == pytest.approx(law.fixed + 16)
    assert law.shunt_units(16) == 0


def test_law_takes_the_module_constants():
    assert (trim.BANK.fixed, trim.BANK.coupling, trim.BANK.shunt) == (
        trim.FIXED_UNITS, trim.OFF_COUPLING, trim.OFF_SHUNT
    )

    # Check the fixed units against C0 of the schematic, to which the wiring adds less than a unit
    schematic = (ROOT / "cells" / "cap_bank.sch").read_text()
    c0_units = int(re.search(r"\{name=C0 [^}]*\bm=(\d+)", schematic).group(1))
    print(f"fixed part {trim.FIXED_UNITS} units, C0 {c0_units} units")
    assert c0_units <= trim.FIXED_UNITS < c0_units + 1


def test_capacitance_follows_the_law():
    # Put the bank and the gate in series by hand at code 3, with 12 off cells
    unit, gate = TYPICAL.unit, TYPICAL.gate
    series = unit * (trim.FIXED_UNITS + 3 + trim.OFF_COUPLING * 12)
    shunt = unit * trim.OFF_SHUNT * 12
    expected = series * (gate + shunt) / (series + gate + shunt)
    match = trim.InputMatch(unit, gate, TYPICAL.inductance)
    assert match.capacitance(3) == pytest.approx(expected, rel=1e-12)


def capacitance_steps(gate, law):
    """The rise of the capacitance at each code step, for a unit of one and the gate in units."""
    match = trim.InputMatch(1.0, gate, 1.0, law)
    return [match.capacitance(code + 1) - match.capacitance(code) for code in range(15)]


def least_falling_gate(law):
    """The least gate, in units, at which the resonance falls at every code step of the law."""
    return brentq(lambda gate: min(capacitance_steps(gate, law)), 2.0, 20.0, xtol=1e-6)


LEAST_GATE = least_falling_gate(trim.BANK)


def test_least_gate_for_a_falling_resonance():
    print(
        f"the resonance falls at every step for a gate above {LEAST_GATE:.3f} units, "
        f"{LEAST_GATE * TYPICAL.unit * 1e15:.0f} fF at the typical chip's {TYPICAL.unit * 1e15:.0f} fF"
    )

    # Check that the bank's last step is the one that turns
    below = capacitance_steps(0.99 * LEAST_GATE, trim.BANK)
    above = capacitance_steps(1.01 * LEAST_GATE, trim.BANK)
    print(f"last step {below[-1]:+.2e} units at 1% below it, {above[-1]:+.2e} at 1% above it")
    assert below[-1] < 0 < min(below[:-1])
    assert min(above) > 0

    # Check that every chip's gate lies above it
    for chip in CHIPS.values():
        print(f"{chip.name}: gate {chip.gate / chip.unit:.2f} units")
        assert chip.gate / chip.unit > LEAST_GATE

    # Check that without the off cells' shunt any gate gives a falling resonance
    assert min(capacitance_steps(0.5, trim.BankLaw(shunt=0))) > 0


def chip_law(chip):
    return trim.BankLaw(trim.FIXED_UNITS, chip.coupling, chip.shunt)


SHORT_GATE = (
    f"a gate below {LEAST_GATE:.2f} units ({LEAST_GATE * 110:.0f} fF beside the drawn 110 fF MIM) lets the off cells' "
    f"shunt raise the resonance at the bank's last steps"
)


@pytest.mark.parametrize(
    "unit, gate, law",
    [
        *(
            pytest.param(110e-15, gate, trim.BANK, id=name, marks=pytest.mark.xfail(strict=True, reason=SHORT_GATE))
            for name, gate in (("gate-0.55pF", 0.55e-12), ("plan-gate-0.68pF", 0.68e-12))
        ),
        *(pytest.param(chip.unit, chip.gate, trim.BANK, id=name) for name, chip in CHIPS.items()),
        pytest.param(SHUNT_CHIP.unit, SHUNT_CHIP.gate, chip_law(SHUNT_CHIP), id="shunt-own-cell"),
    ],
)
def test_resonance_falls_as_the_code_rises(unit, gate, law):
    print(f"gate {gate / unit:.2f} units, {LEAST_GATE:.3f} at least for a falling resonance")
    match = trim.InputMatch(unit, gate, TYPICAL.inductance, law)
    resonances = [match.resonance(code) for code in CODES]
    steps = [(higher / lower - 1) * 100 for lower, higher in zip(resonances, resonances[1:])]
    print("steps % " + " ".join(f"{step:+.3f}" for step in steps))
    assert all(step < 0 for step in steps)


# Gate and bank separation

def fits_of(chip, codes):
    """The series RLC at each code of a chip, from the chip's own law."""
    return {code: trim.SeriesRLC(50.0, chip.inductance, chip.capacitance(code)) for code in codes}


def law_chip(unit, gate, inductance, law=trim.BANK):
    return trim_cases.Chip("law", unit, gate, inductance, 8, (), coupling=law.coupling, shunt=law.shunt)


SHORT_GATE_RISES = (
    f"0.55 pF beside 110 fF lies below {LEAST_GATE:.2f} units, where the off cells' shunt raises the resonance from "
    f"code 8 to code 12, and the match step refuses a rising resonance"
)
RISING = pytest.mark.xfail(strict=True, raises=trim.TrimError, reason=SHORT_GATE_RISES)


@pytest.mark.parametrize(
    "unit, gate, codes",
    [
        *(
            pytest.param(110e-15, 0.55e-12, codes, marks=[RISING] if 12 in codes else [])
            for codes in [(8, 4), (4, 8), (8, 12), (12, 4, 8)]
        ),
        *(
            (TYPICAL.unit, TYPICAL.gate, codes)
            for codes in [(8, 4), (8, 12), (12, 4, 8), (8, 9), (0, 15), (0, 5, 10, 15)]
        ),
    ],
)
def test_separation_recovers_unit_and_gate(unit, gate, codes):
    match = trim.separate_gate(fits_of(law_chip(unit, gate, TYPICAL.inductance), codes))
    print(f"codes {sorted(codes)}: unit {match.unit * 1e15:.3f} fF, gate {match.gate * 1e12:.4f} pF")
    assert match.unit == pytest.approx(unit, rel=1e-9)
    assert match.gate == pytest.approx(gate, rel=1e-9)
    assert match.inductance == pytest.approx(TYPICAL.inductance, rel=1e-12)
    assert match.codes == tuple(sorted(codes))
    assert match.misfit < 1e-9


def typical_law_chip():
    return law_chip(TYPICAL.unit, TYPICAL.gate, TYPICAL.inductance)


def test_separation_refuses_a_rising_resonance():
    fits = fits_of(typical_law_chip(), (4, 8))
    fits[4], fits[8] = fits[8], fits[4]
    with pytest.raises(trim.TrimError, match="does not fall as CTRIM rises"):
        trim.separate_gate(fits)


def test_separation_refuses_a_step_at_one_code():
    fits = fits_of(typical_law_chip(), (4, 8, 12))
    fits[8] = fits[12]
    with pytest.raises(trim.TrimError, match="does not fall as CTRIM rises"):
        trim.separate_gate(fits)


def test_separation_refuses_a_bank_without_a_gate():
    # Step the resonance as the bank alone would, which leaves the gate infinite
    bank = {code: TYPICAL.unit * trim.BANK.series_units(code) for code in (4, 8)}
    fits = {code: trim.SeriesRLC(50.0, TYPICAL.inductance, capacitance) for code, capacitance in bank.items()}
    with pytest.raises(trim.TrimError, match="leave no room for a gate capacitance"):
        trim.separate_gate(fits)


def test_three_codes_give_the_misfit_of_the_law():
    # Fit the shunt chip's drawn cell with the module's law, which rounds the cell's coupling and shunt
    chip = SHUNT_CHIP
    fits = fits_of(chip, chip.codes)
    exact = trim.separate_gate(fits, chip_law(chip))
    module = trim.separate_gate(fits)
    print(f"coupling {chip.coupling:.4f} and shunt {chip.shunt:.4f} units in the chip's cell")
    print(f"misfit {exact.misfit:.2e} with the chip's cell, {module.misfit:.2e} with the module's")
    assert exact.misfit < 1e-9 < module.misfit

    # Check that the misfit tells the module's law from one whose shunt is off by a factor of 2
    for scale in (0.5, 2):
        scaled = trim.separate_gate(fits, replace(trim.BANK, shunt=trim.OFF_SHUNT * scale))
        print(f"misfit {scaled.misfit:.2e} with {scale:g} times the module's shunt")
        assert module.misfit < scaled.misfit / 10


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
        ("shunt", (8, 4, 2)),
        ("shunt", (2, 4, 8)),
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


@pytest.mark.parametrize("name", ["typical", "high", "shunt"])
def test_chips_need_the_codes_they_were_made_for(name):
    chip = CHIPS[name]
    best = brute_force_code(chip)
    print(f"{name}: tuned to code {chip.position:g}, brute force code {best}, {crossing(chip, best) / 1e6:.2f} MHz")
    assert best == round(chip.position)


def test_resonance_needing_code_17_clamps_to_15():
    chip = CHIPS["beyond15"]
    print(f"code 17 at {crossing(chip, 17) / 1e6:.2f} MHz, code 15 at {crossing(chip, 15) / 1e6:.2f} MHz")
    assert brute_force_code(chip, range(25)) == 17
    assert brute_force_code(chip) == 15

    result = run_trim(*s2p_arguments(chip, (8, 12)))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert (values["ctrim_code"], values["saturated"]) == (15, 1)
    assert values["f_res_mhz"] == pytest.approx(crossing(chip, 15) / 1e6, rel=2e-3)


def test_resonance_below_code_0_clamps_to_0():
    chip = CHIPS["below0"]
    print(f"code -2 at {crossing(chip, -2) / 1e6:.2f} MHz, code 0 at {crossing(chip, 0) / 1e6:.2f} MHz")
    assert brute_force_code(chip, range(-6, 16)) == -2
    assert brute_force_code(chip) == 0

    result = run_trim(*s2p_arguments(chip, (4, 8)))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert (values["ctrim_code"], values["saturated"]) == (0, 1)
    assert values["f_res_mhz"] == pytest.approx(crossing(chip, 0) / 1e6, rel=2e-3)


def test_last_code_in_range_is_not_saturated():
    # 1.8 GHz lies between the predicted resonances of codes 14 and 15, nearer 15
    match = trim.InputMatch(TYPICAL.unit, TYPICAL.gate, TYPICAL.inductance)
    frequency = 0.3 * match.resonance(14) + 0.7 * match.resonance(15)
    result = trim.trim_match(fits_of(typical_law_chip(), (8, 12)), frequency)
    print(f"target {frequency / 1e6:.2f} MHz: code {result.code}, {result.resonance / 1e6:.2f} MHz")
    assert (result.code, result.saturated) == (15, False)


# Off cells' shunt

def chip_fits(chip, codes):
    """The procedure's fit to each of a chip's files."""
    return {code: trim.fit_series_rlc(sparam.read_two_port(CASES / chip.file_name(code))) for code in codes}


def shunt_chip_fits(codes):
    return chip_fits(SHUNT_CHIP, codes)


def test_law_without_the_shunt_mispredicts_code_0():
    chip = SHUNT_CHIP
    fits = shunt_chip_fits((8, 4))
    true = crossing(chip, 0)
    with_shunt = trim.separate_gate(fits).resonance(0)
    without_shunt = trim.separate_gate(fits, trim.BankLaw(shunt=0)).resonance(0)
    error_with = (with_shunt / true - 1) * 100
    error_without = (without_shunt / true - 1) * 100
    print(f"code 0 at {true / 1e6:.2f} MHz, predicted from codes 8 and 4 {error_with:+.3f}% with the shunt, "
          f"{error_without:+.3f}% without")
    assert abs(error_with) < 0.05

    # Take the shunt-free law's error on a chip of the module's law without the pad
    bare = trim.InputMatch(chip.unit, chip.gate, chip.inductance)
    bare_fits = {code: trim.SeriesRLC(50.0, chip.inductance, bare.capacitance(code)) for code in (8, 4)}
    expected = (trim.separate_gate(bare_fits, trim.BankLaw(shunt=0)).resonance(0) / bare.resonance(0) - 1) * 100
    print(f"{expected:+.3f}% without the shunt on the module's law without the pad")

    # Check within a factor of the square root of 2, which a cell with twice or half the shunt would leave
    assert expected * 2 ** 0.5 < error_without < expected / 2 ** 0.5


def test_law_without_the_shunt_picks_another_code():
    fits = shunt_chip_fits((8, 4))
    best = brute_force_code(SHUNT_CHIP)
    without = trim.trim_match(fits, law=trim.BankLaw(shunt=0)).code
    print(f"brute force code {best}, code {without} without the shunt")
    assert trim.trim_match(fits).code == best
    assert without == best - 1


def test_two_files_ask_for_a_third_code_when_the_shunt_moves_the_choice():
    chip = SHUNT_CHIP
    best = brute_force_code(chip)
    result = run_trim(*s2p_arguments(chip, (8, 4)))
    assert result.returncode == trim.ASKS_FOR_A_CODE
    assert result.stdout == f"measure_ctrim = {best}\n"
    assert f"the files at CTRIM 4 and 8 leave CTRIM {best - 1} or {best} open" in result.stderr
    assert f"Measure CTRIM {best} as well and give all three files" in result.stderr


@pytest.mark.parametrize("chip, codes", [("typical", (8, 4)), ("typical", (8, 12)), ("high", (8, 12))])
def test_two_files_settle_a_choice_that_the_shunt_does_not_move(chip, codes):
    result = trim.trim_match(chip_fits(CHIPS[chip], codes))
    print(f"{chip}: codes {sorted(codes)} choose {result.code}, open {result.open_codes}")
    assert result.open_codes == (result.code,)
    assert result.code_to_measure is None


def test_three_files_do_not_ask_again():
    result = trim.trim_match(shunt_chip_fits((8, 4, 2)))
    print(f"code {result.code}, open codes {result.open_codes}, misfit {result.match.misfit:.2e}")
    assert result.code == brute_force_code(SHUNT_CHIP)
    assert result.code_to_measure is None


def test_shunt_spread_scales_the_shunt_both_ways():
    # Check the spread against refits made by hand at half and one and a half times the shunt
    fits = shunt_chip_fits((8, 4))
    codes = {
        trim.trim_match(fits, law=trim.BankLaw(shunt=trim.OFF_SHUNT * scale), spread=0).code
        for scale in (0.5, 1, 1.5)
    }
    best = brute_force_code(SHUNT_CHIP)
    print(f"codes {sorted(codes)} with half, all and one and a half times the shunt")
    assert trim.SHUNT_SPREAD == 0.5
    assert set(trim.trim_match(fits).open_codes) == codes == {best - 1, best}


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


def supply_current(offset):
    """The supply current of a chip whose law is proportional to offset + code, 13.3 mA at 22.2 - offset."""
    return lambda code: trim.TARGET_IDD * (offset + code) / (trim.SUPPLY_OFFSET + 8)


def nearest_current_code(current):
    return min(range(16), key=lambda code: abs(current(code) - trim.TARGET_IDD))


@pytest.mark.parametrize("offset, one_point, right", [(11, 12, 11), (18, 5, 4)])
def test_one_point_is_off_where_the_offset_is_off_the_design(offset, one_point, right):
    current = supply_current(offset)
    assert nearest_current_code(current) == right

    # Take one point at the reset code, then a second at the code found, as the trim bench does
    reset = f"8={current(8):.9g}"
    first = figures(run_trim("bias", "--idd", reset).stdout)["itrim_code"]
    print(f"offset {offset}: one point gives code {first:.0f}, {first - right:+.0f} from code {right}")
    second = figures(run_trim("bias", "--idd", reset, "--idd", f"{first:.0f}={current(first):.9g}").stdout)
    assert first == one_point
    assert second["itrim_code"] == right
    assert second["idd_expected_ma"] == pytest.approx(current(right) * 1e3, rel=1e-5)


@pytest.mark.parametrize(
    "offset, one_point",
    [(10, 13), (11, 12), (12, 10), (13, 9), (14, 8), (15, 7), (16, 6), (17, 6), (18, 5), (19, 4)],
)
def test_two_points_find_the_code_at_every_offset(offset, one_point):
    current = supply_current(offset)
    first = trim.trim_bias({8: current(8)})
    points = {8: current(8), first.code: current(first.code)}
    second = trim.trim_bias(points)
    right = nearest_current_code(current)
    print(f"offset {offset}: one point {first.code} ({(current(first.code) / trim.TARGET_IDD - 1) * 100:+.2f}%), "
          f"two points {second.code}, right {right}")
    assert first.code == one_point
    assert second.code == right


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


def test_line_that_agrees_is_taken_silently():
    chip = CHIPS["typical"]
    result = run_trim(*s2p_arguments(chip, (8, 4)))
    assert result.returncode == 0, result.stderr
    assert "code line" not in result.stderr
    assert figures(result.stdout)["ctrim_code"] == brute_force_code(chip)


@pytest.mark.parametrize("position", ["first", "second"])
def test_file_without_code_line_takes_the_arguments(position):
    # Hold the same sweep as the typical chip's file at code 8, without its code line
    chip = CHIPS["typical"]
    lined = run_trim(*s2p_arguments(chip, (8, 4)))
    bare = f"8={CASES / 'trim_no_code_line.s2p'}"
    good = f"4={CASES / chip.file_name(4)}"
    files = [bare, good] if position == "first" else [good, bare]
    result = run_trim("match", "--itrim", 8, "--s2p", files[0], "--s2p", files[1])
    assert result.returncode == 0, result.stderr
    assert result.stdout == lined.stdout
    notes = [line for line in result.stderr.splitlines() if "no code line" in line]
    bare_path = CASES / "trim_no_code_line.s2p"
    assert notes == [f"trim: {bare_path}: no code line, taking CTRIM 8 ITRIM 8 from the arguments"]


def test_every_file_without_code_line_is_named():
    chip = CHIPS["typical"]
    lined = run_trim(*s2p_arguments(chip, (8, 4)))
    result = run_trim(
        "match", "--itrim", 8,
        "--s2p", f"8={CASES / 'trim_no_code_line.s2p'}",
        "--s2p", f"4={CASES / 'trim_no_code_line_c4.s2p'}",
    )
    assert result.returncode == 0, result.stderr
    assert result.stdout == lined.stdout
    notes = [line for line in result.stderr.splitlines() if "no code line" in line]
    assert notes == [
        f"trim: {CASES / 'trim_no_code_line.s2p'}: no code line, taking CTRIM 8 ITRIM 8 from the arguments",
        f"trim: {CASES / 'trim_no_code_line_c4.s2p'}: no code line, taking CTRIM 4 ITRIM 8 from the arguments",
    ]


def test_file_without_code_line_is_taken_at_any_itrim():
    # Without a line the file cannot show its ITRIM, so the argument stands and the note names it
    result = run_trim(
        "match", "--itrim", 13,
        "--s2p", f"8={CASES / 'trim_no_code_line.s2p'}",
        "--s2p", f"4={CASES / 'trim_no_code_line_c4.s2p'}",
    )
    assert result.returncode == 0, result.stderr
    assert "no code line, taking CTRIM 8 ITRIM 13 from the arguments" in result.stderr


def test_code_line_reads_its_fields():
    line = trim.code_line(CASES / CHIPS["typical"].file_name(12))
    assert (line.number, line.codes) == (4, {"CTRIM": 12, "ITRIM": 8})
    assert trim.code_line(CASES / "trim_no_code_line.s2p") is None


@pytest.mark.parametrize(
    "name, problem",
    [
        ("trim_truncated.s2p", "line 97: 4 numbers where a 2-port row has 9"),
        ("trim_not_a_number.s2p", "line 47: '1.60000Oe\\+09' is not a number"),
        ("trim_one_port_data.s2p", "line 7: 3 numbers where a 2-port row has 9"),
        ("trim_one_port.s1p", "not a 2-port Touchstone file"),
        ("trim_absent.s2p", "no such Touchstone file"),
        ("trim_bad_code_line.s2p", "line 4: '! CTRIM eight ITRIM 8' does not hold a whole code for CTRIM"),
        ("trim_two_code_lines.s2p", "line 5: a second code line \\(first on line 4\\)"),
        ("trim_code_line_without_itrim.s2p", "line 4: '! CTRIM 8' does not read '! CTRIM c ITRIM i'"),
        ("trim_code_line_unknown_field.s2p", "line 4: '! CTRIM 8 ITRIM 8 GAIN 3' does not read"),
        ("trim_code_line_field_twice.s2p", "line 4: '! CTRIM 8 ITRIM 8 ITRIM 8' names ITRIM twice"),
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
    line = trim.code_line(path)
    assert (line.number, line.codes) == (4, {"CTRIM": 12, "ITRIM": 9})
    assert len(sparam.read_two_port(path).f) == 100


class CaseSample:
    """A sample whose tester files are a chip's cases."""

    def __init__(self, chip):
        self.chip = chip
        self.measured = []

    def tester_file(self, ctrim, itrim):
        self.measured.append((ctrim, itrim))
        return CASES / self.chip.file_name(ctrim)


def test_bench_measures_the_third_code_that_the_match_step_asks_for():
    chip = SHUNT_CHIP
    best = brute_force_code(chip)
    sample = CaseSample(chip)
    match = trim_bench.trim_match(sample, chip.itrim, {8: CASES / chip.file_name(8), 4: CASES / chip.file_name(4)})
    print(f"measured {sample.measured}, code {match['ctrim_code']:.0f}, brute force code {best}")
    assert sample.measured == [(best, chip.itrim)]
    assert match["ctrim_code"] == best


def test_bench_keeps_two_files_that_settle_the_code():
    chip = TYPICAL
    sample = CaseSample(chip)
    match = trim_bench.trim_match(sample, chip.itrim, {8: CASES / chip.file_name(8), 4: CASES / chip.file_name(4)})
    print(f"measured {sample.measured}, code {match['ctrim_code']:.0f}")
    assert sample.measured == []
    assert match["ctrim_code"] == brute_force_code(chip)


def test_bench_without_signoff_environment(tmp_path):
    environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
    command = [sys.executable, str(ROOT / "benches" / "trim_bench.py")]
    result = subprocess.run(command, cwd=tmp_path, env=environment, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode != 0
    assert "SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST not set" in result.stderr
    assert result.stdout == ""


HEADER = """* ss_1v08_m40c_bcs
.lib /kit/models/cornerMOSlv.lib mos_ss_mismatch
.option seed=7 method=gear reltol=1e-4
.temp -40
.param vdd=1.08
"""


def test_tester_header_moves_only_supply_and_temperature(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    written = trim_bench.tester_header(header, tmp_path).read_text()
    print(written)
    assert written == HEADER.replace(".temp -40", ".temp 27").replace(".param vdd=1.08", ".param vdd=1.2")


@pytest.mark.parametrize(
    "text, line",
    [
        (HEADER.replace(".temp -40\n", ""), ".temp 27"),
        (HEADER + ".temp 85\n", ".temp 27"),
        (HEADER.replace(".param vdd=1.08\n", ""), ".param vdd=1.2"),
        (HEADER.replace(".param vdd=1.08", ".param vdd = 1.08 vddio=3.3"), ".param vdd=1.2"),
    ],
    ids=["no temperature", "two temperatures", "no supply", "supply line with another parameter"],
)
def test_tester_header_refuses_a_header_it_cannot_read(tmp_path, text, line):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(trim_bench.BenchError, match=re.escape(f"lines like '{line}' where one was expected")):
        trim_bench.tester_header(header, tmp_path)


def test_bench_refuses_an_unknown_argument(tmp_path):
    command = [sys.executable, str(ROOT / "benches" / "trim_bench.py"), "--hold"]
    result = subprocess.run(command, cwd=tmp_path, capture_output=True, text=True)
    print(result.stderr)
    assert result.returncode == 2
    assert "unknown arguments --hold" in result.stderr
    assert result.stdout == ""
