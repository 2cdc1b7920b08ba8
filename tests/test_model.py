"""Behavioural model tests"""

import math
from pathlib import Path

import numpy as np
import pytest

from kowtrim import model, twotone

CASES = Path(__file__).resolve().parent / "cases"
FREQUENCY = 1.8e9
STEPS_PER_PERIOD = 64
AMPLITUDES = (0.02, 0.06, 0.11, 0.2)


def polynomial(coefficients, x):
    a1, a2, a3 = coefficients
    return a1 * x + a2 * x**2 + a3 * x**3


def write_sweep(path, time, source, output):
    lines = [f" {t:.12e}  {x:.12e}  {t:.12e}  {y:.12e}" for t, x, y in zip(time, source, output)]
    path.write_text("\n".join(lines) + "\n")
    return path


def single_tone_records(folder, stages, amplitudes=AMPLITUDES, periods=20):
    """Sweep files of a memoryless chain of polynomial stages, as the bench writes them."""
    time = np.arange(periods * STEPS_PER_PERIOD + 1) / (FREQUENCY * STEPS_PER_PERIOD)
    records = []
    for index, amplitude in enumerate(amplitudes):
        source = amplitude * np.cos(2 * math.pi * FREQUENCY * time)
        output = source
        for stage in stages:
            output = polynomial(stage, output)
        path = write_sweep(folder / f"stage_{index}.txt", time, source, output)
        records.append(model.read_sweep(path))
    return records


# Fit of a known polynomial
def test_fit_recovers_a_known_polynomial(tmp_path):
    print("fitting a1 = 3, a2 = 0.7, a3 = -1.9 from four amplitudes")
    records = single_tone_records(tmp_path, [(3.0, 0.7, -1.9)])
    stage = model.fit_stage(records, FREQUENCY, periods=10, quiescent=0.0)
    assert stage.a1 == pytest.approx(3.0, rel=1e-6)
    assert stage.a2 == pytest.approx(0.7, rel=1e-6)
    assert stage.a3 == pytest.approx(-1.9, rel=1e-6)
    assert stage.a2_dc == pytest.approx(0.7, rel=1e-6)


def test_fit_keeps_the_sign_of_an_expanding_stage(tmp_path):
    records = single_tone_records(tmp_path, [(2.0, -0.4, 0.8)])
    stage = model.fit_stage(records, FREQUENCY, periods=10, quiescent=0.0)
    assert stage.a2 == pytest.approx(-0.4, rel=1e-6)
    assert stage.a3 == pytest.approx(0.8, rel=1e-6)


def test_fit_ignores_a_fifth_order_term(tmp_path):
    # A fifth-order term bends the largest amplitude, and the fit must keep it out of a3.
    time = np.arange(20 * STEPS_PER_PERIOD + 1) / (FREQUENCY * STEPS_PER_PERIOD)
    records = []
    for index, amplitude in enumerate(AMPLITUDES):
        source = amplitude * np.cos(2 * math.pi * FREQUENCY * time)
        output = 3.0 * source - 1.9 * source**3 + 5.0 * source**5
        records.append(model.read_sweep(write_sweep(tmp_path / f"stage_{index}.txt", time, source, output)))
    stage = model.fit_stage(records, FREQUENCY, periods=10)
    assert stage.a3 == pytest.approx(-1.9, rel=1e-6)


def test_fit_ignores_the_supply_level(tmp_path):
    # A 17.36 ps step puts no whole number of periods in the window, which a sum over the samples leaks 1.16 V into.
    time = np.arange(3200) * 17.36e-12
    records = []
    for index, amplitude in enumerate((0.002, 0.02, 0.06, 0.1)):
        source = amplitude * np.cos(2 * math.pi * FREQUENCY * time)
        output = 1.16 + 2.76 * source - 0.4 * source**3
        records.append(model.read_sweep(write_sweep(tmp_path / f"stage_{index}.txt", time, source, output)))
    stage = model.fit_stage(records, FREQUENCY, periods=10, quiescent=1.16)
    assert stage.a1 == pytest.approx(2.76, rel=1e-6)
    assert stage.a3 == pytest.approx(-0.4, rel=1e-4)
    assert abs(stage.a2_dc) < 1e-6


# IIP3 worked by hand
def test_iip3_of_a_known_polynomial():
    # a1 = 4, a3 = -3: A^2 = 4/3 * 4/3 = 16/9 V^2, and 16/9 / (8 * 50 ohm) = 4.444 mW, which is 6.478 dBm.
    assert model.iip3_dbm(4.0, -3.0) == pytest.approx(6.4782, abs=1e-4)


def test_iip3_does_not_depend_on_the_sign_of_a3():
    assert model.iip3_dbm(4.0, 3.0) == pytest.approx(model.iip3_dbm(4.0, -3.0))


def test_iip3_falls_6_db_when_a3_grows_fourfold():
    assert model.iip3_dbm(4.0, -12.0) == pytest.approx(model.iip3_dbm(4.0, -3.0) - 6.0206, abs=1e-4)


def test_s21_counts_from_the_source_emf():
    # A matched load sees half the EMF across a matched input, so c1 = 0.5 is 0 dB.
    assert model.s21_db(0.5) == pytest.approx(0.0, abs=1e-12)


# Cascade of unequal stages, in both orders
FIRST = model.Stage(a1=2.0, a2=0.5, a3=-0.3, a2_dc=0.5)
SECOND = model.Stage(a1=5.0, a2=-1.0, a3=-2.0)


def test_cascade_of_unequal_stages():
    # c3 = b1*a3 + 2*a1*a2*b2 + a1^3*b3 = 5*(-0.3) + 2*2*0.5*(-1) + 8*(-2) = -19.5
    chain = model.cascade(FIRST, SECOND)
    assert chain.c1 == pytest.approx(10.0)
    assert chain.c3 == pytest.approx(-19.5)


def test_cascade_of_unequal_stages_reversed():
    # c3 = 2*(-2) + 2*5*(-1)*0.5 + 125*(-0.3) = -46.5
    first = model.Stage(a1=5.0, a2=-1.0, a3=-2.0, a2_dc=-1.0)
    second = model.Stage(a1=2.0, a2=0.5, a3=-0.3)
    chain = model.cascade(first, second)
    assert chain.c1 == pytest.approx(10.0)
    assert chain.c3 == pytest.approx(-46.5)


def test_cross_term_splits_a_third_and_two_thirds():
    chain = model.cascade(FIRST, SECOND)
    # 2*a1*a2*b2 = -2, a third of it through the harmonic and two thirds through the difference
    assert chain.cross_harmonic == pytest.approx(-2 / 3)
    assert chain.cross_difference == pytest.approx(-4 / 3)


def test_first_stage_held_at_dc_keeps_only_the_harmonic_path():
    held = model.Stage(a1=2.0, a2=0.5, a3=-0.3, a2_dc=0.0)
    chain = model.cascade(held, SECOND)
    assert chain.c3 == pytest.approx(5 * -0.3 + 2 / 3 * 2 * 0.5 * -1.0 + 8 * -2.0)


def test_cascade_fitted_from_sweeps_matches_the_hand_sum(tmp_path):
    first_folder = tmp_path / "first"
    second_folder = tmp_path / "second"
    first_folder.mkdir()
    second_folder.mkdir()
    first = model.fit_stage(single_tone_records(first_folder, [(2.0, 0.5, -0.3)]), FREQUENCY, 10, 0.0)
    second = model.fit_stage(single_tone_records(second_folder, [(5.0, -1.0, -2.0)]), FREQUENCY, 10, 0.0)
    assert model.cascade(first, second).c3 == pytest.approx(-19.5, rel=1e-5)


# Two-tone measurement against the model
def two_tone_record(stages, amplitude, low=1.8e9, high=1.805e9):
    step = 1 / (low * 32)
    time = np.arange(round(220e-9 / step) + 1) * step
    source = amplitude * (np.cos(2 * math.pi * low * time) + np.cos(2 * math.pi * high * time))
    output = source
    for stage in stages:
        output = polynomial(stage, output)
    return time, source, output


def test_two_tone_of_a_cubic_meets_the_formula():
    time, source, output = two_tone_record([(4.0, 0.0, -3.0)], 0.01)
    result = twotone.measure(time, source, output, 1.8e9, 1.805e9, 10e-9)
    print(f"two-tone IIP3 {result.iip3_dbm:.4f} dBm against {model.iip3_dbm(4.0, -3.0):.4f} dBm")
    assert result.input_dbm == pytest.approx(10 * math.log10(0.01**2 / 400 / 1e-3), abs=1e-6)
    assert result.iip3_dbm == pytest.approx(model.iip3_dbm(4.0, -3.0), abs=0.01)


@pytest.mark.parametrize("order", ["as given", "reversed"])
def test_two_tone_of_a_cascade_meets_the_model(order):
    stages = [(2.0, 0.5, -0.3), (5.0, -1.0, -2.0)]
    if order == "reversed":
        stages.reverse()
    first = model.Stage(*stages[0], a2_dc=stages[0][1])
    second = model.Stage(*stages[1])
    chain = model.cascade(first, second)
    time, source, output = two_tone_record(stages, 0.002)
    result = twotone.measure(time, source, output, 1.8e9, 1.805e9, 10e-9)
    print(f"{order}: two-tone IIP3 {result.iip3_dbm:.4f} dBm, model {model.iip3_dbm(chain.c1, chain.c3):.4f} dBm")
    assert result.iip3_dbm == pytest.approx(model.iip3_dbm(chain.c1, chain.c3), abs=0.02)


@pytest.mark.parametrize("lower, upper", [(1e-4, 3e-4), (3e-4, 1e-4)])
def test_two_tone_takes_the_worse_side(lower, upper):
    step = 1 / (1.8e9 * 32)
    time = np.arange(round(220e-9 / step) + 1) * step
    source = 0.01 * (np.cos(2 * math.pi * 1.8e9 * time) + np.cos(2 * math.pi * 1.805e9 * time))
    output = (
        0.1 * (np.cos(2 * math.pi * 1.8e9 * time) + np.cos(2 * math.pi * 1.805e9 * time))
        + lower * np.cos(2 * math.pi * 1.795e9 * time)
        + upper * np.cos(2 * math.pi * 1.81e9 * time)
    )
    result = twotone.measure(time, source, output, 1.8e9, 1.805e9, 10e-9)
    assert result.lower_dbm == pytest.approx(result.input_dbm + 20 * math.log10(0.1 / lower) / 2, abs=1e-6)
    assert result.upper_dbm == pytest.approx(result.input_dbm + 20 * math.log10(0.1 / upper) / 2, abs=1e-6)
    assert result.iip3_dbm == pytest.approx(result.input_dbm + 20 * math.log10(0.1 / 3e-4) / 2, abs=1e-6)


def test_two_tone_refuses_a_record_shorter_than_a_beat():
    time, source, output = two_tone_record([(4.0, 0.0, -3.0)], 0.01)
    short = time < 150e-9
    with pytest.raises(model.SweepError, match="before the window"):
        twotone.measure(time[short], source[short], output[short], 1.8e9, 1.805e9, 10e-9)


# Noise
def test_friis_with_a_noiseless_second_stage():
    assert model.noise_figure_db(2.0, 0.0, 3.0) == pytest.approx(10 * math.log10(2.0))


def test_friis_divides_the_second_stage_by_the_first_stage_gain():
    source_noise = 4 * model.BOLTZMANN * 290 * 50
    # Second stage noise equal to the source's referred through a gain of 2 adds a quarter to F.
    assert model.noise_figure_db(1.5, source_noise, 2.0) == pytest.approx(10 * math.log10(1.75))


# Missing and garbled sweeps
def test_missing_sweep_fails(tmp_path):
    with pytest.raises(model.SweepError, match="no such sweep file"):
        model.read_sweep(tmp_path / "stage1_0.txt")


@pytest.mark.parametrize(
    "name, message",
    [
        ("model_sweep_empty.txt", "no data rows"),
        ("model_sweep_nan.txt", "line 2: a value is not finite"),
        ("model_sweep_not_a_number.txt", "line 2: .* not a number"),
        ("model_sweep_three_columns.txt", "line 2: 3 columns"),
        ("model_sweep_times_differ.txt", "line 2: the two time columns differ"),
        ("model_sweep_time_falls.txt", "line 2: time 0 does not rise"),
    ],
)
def test_garbled_sweep_fails(name, message):
    print(f"reading {name}")
    with pytest.raises(model.SweepError, match=message):
        model.read_sweep(CASES / name)


def test_truncated_sweep_fails_the_fit(tmp_path):
    records = single_tone_records(tmp_path, [(3.0, 0.7, -1.9)], periods=3)
    with pytest.raises(model.SweepError, match="too few"):
        model.fit_stage(records, FREQUENCY, periods=10)


def test_fit_needs_three_amplitudes(tmp_path):
    records = single_tone_records(tmp_path, [(3.0, 0.7, -1.9)], amplitudes=(0.02, 0.1))
    with pytest.raises(model.SweepError, match="3 amplitudes"):
        model.fit_stage(records, FREQUENCY, periods=10)


def test_fit_refuses_a_record_without_a_tone(tmp_path):
    records = single_tone_records(tmp_path, [(3.0, 0.7, -1.9)], amplitudes=(0.0, 0.1, 0.2))
    with pytest.raises(model.SweepError, match="no tone"):
        model.fit_stage(records, FREQUENCY, periods=10)
