"""Noise parameter fit tests"""

import math

import numpy as np
import pytest

from kowtrim import noise_parameters
from kowtrim.noise_parameters import BOLTZMANN, REFERENCE_TEMPERATURE, NoiseFitError, NoiseParameters

Z0 = 50.0

# Source reflections of the views bench: the match, a ring of 0.3 and a ring of 0.6
REFLECTIONS = np.array(
    [0j]
    + [0.3 * np.exp(1j * math.radians(angle)) for angle in range(0, 360, 60)]
    + [0.6 * np.exp(1j * math.radians(angle)) for angle in range(30, 360, 60)]
)
ADMITTANCES = (1 - REFLECTIONS) / (1 + REFLECTIONS) / Z0

KNOWN = [
    NoiseParameters(fmin=10 ** (1.85 / 10), y_opt=complex(0.009, 0.0002), rn=22.0),
    NoiseParameters(fmin=10 ** (0.6 / 10), y_opt=complex(0.03, -0.012), rn=8.0),
    NoiseParameters(fmin=10 ** (3.2 / 10), y_opt=complex(0.015, 0.008), rn=60.0),
]


def known_id(parameters):
    return f"fmin_{parameters.fmin_db:.2f}dB_rn_{parameters.rn:g}"


# Known answers

@pytest.mark.parametrize("known", KNOWN, ids=known_id)
def test_fit_recovers_known_parameters(known):
    fit = noise_parameters.fit(ADMITTANCES, known.factor(ADMITTANCES))
    found = fit.parameters
    print(f"known {known}, found {found}, worst error {fit.worst_error_db:.2g} dB")
    assert found.fmin == pytest.approx(known.fmin, rel=1e-9)
    assert found.y_opt.real == pytest.approx(known.y_opt.real, rel=1e-9)
    assert found.y_opt.imag == pytest.approx(known.y_opt.imag, rel=1e-7, abs=1e-12)
    assert found.rn == pytest.approx(known.rn, rel=1e-9)
    assert fit.worst_error_db < 1e-9


def test_fit_with_four_points():
    known = KNOWN[0]
    admittances = ADMITTANCES[[0, 1, 3, 5]]
    found = noise_parameters.fit(admittances, known.factor(admittances)).parameters
    assert found.fmin == pytest.approx(known.fmin, rel=1e-9)
    assert found.rn == pytest.approx(known.rn, rel=1e-9)


def test_factor_at_optimum_is_least():
    known = KNOWN[0]
    assert known.factor(known.y_opt) == pytest.approx(known.fmin, rel=1e-12)
    assert np.all(known.factor(ADMITTANCES) > known.fmin)


def test_gamma_opt_of_real_optimum():
    # 100 ohm against 50 ohm reflects 1/3 at zero degrees
    parameters = NoiseParameters(fmin=1.5, y_opt=complex(0.01, 0), rn=20.0)
    assert parameters.gamma_opt() == pytest.approx(1 / 3, abs=1e-12)


def test_factor_from_input_noise_counts_resistance_only():
    # A 10 ohm series resistor at 290 K before a noiseless amplifier adds its own 4 k T0 10 to the EMF's noise,
    # so F = 1 + 10/Re(Zs), whatever the reactance.
    resistor_noise = math.sqrt(4 * BOLTZMANN * REFERENCE_TEMPERATURE * 10.0)
    impedances = np.array([50.0, 50.0 + 30j, 50.0 - 80j, 25.0 + 10j])
    factors = noise_parameters.factor_from_input_noise(np.full(4, resistor_noise), impedances)
    assert factors == pytest.approx([1.2, 1.2, 1.2, 1.4], rel=1e-12)


def test_factor_from_input_noise_refuses_reactive_source():
    with pytest.raises(NoiseFitError, match="positive real part"):
        noise_parameters.factor_from_input_noise([1e-9], [0 + 50j])


# Source network

@pytest.mark.parametrize("reflection", REFLECTIONS, ids=lambda value: f"{abs(value):.1f}_{np.angle(value, deg=True):.0f}")
def test_source_network_reflects_as_asked(reflection):
    elements = noise_parameters.source_elements(reflection, 1.8e9)
    impedance = noise_parameters.source_impedance(elements, [1.8e9])[0]
    assert (impedance - Z0) / (impedance + Z0) == pytest.approx(reflection, abs=1e-5)


def test_source_network_moves_with_frequency():
    # 25 + j25 ohm at 1.8 GHz is 2.21 nH, so j22.22 ohm at 1.6 GHz; 25 - j25 ohm is 3.54 pF, so -j28.13 ohm
    inductive = noise_parameters.source_elements((25 + 25j - Z0) / (25 + 25j + Z0), 1.8e9)
    capacitive = noise_parameters.source_elements((25 - 25j - Z0) / (25 - 25j + Z0), 1.8e9)
    assert noise_parameters.source_impedance(inductive, [1.6e9])[0] == pytest.approx(25 + 25j * 1.6 / 1.8, abs=1e-3)
    assert noise_parameters.source_impedance(capacitive, [1.6e9])[0] == pytest.approx(25 - 25j * 1.8 / 1.6, abs=1e-3)


def test_source_network_needs_resistance():
    with pytest.raises(NoiseFitError, match="no positive resistance"):
        noise_parameters.source_elements(-1.0 + 0j, 1.8e9)


# Bad inputs

def test_too_few_points():
    known = KNOWN[0]
    with pytest.raises(NoiseFitError, match="3 source admittances where the fit needs 4 or more"):
        noise_parameters.fit(ADMITTANCES[:3], known.factor(ADMITTANCES[:3]))


def test_garbled_point():
    known = KNOWN[0]
    factors = known.factor(ADMITTANCES)
    factors[7] *= 10 ** (0.1 / 10)
    with pytest.raises(NoiseFitError, match="do not follow one two-port's noise: point 7"):
        noise_parameters.fit(ADMITTANCES, factors)


def test_lengths_differ():
    with pytest.raises(NoiseFitError, match="13 source admittances but 12 noise factors"):
        noise_parameters.fit(ADMITTANCES, KNOWN[0].factor(ADMITTANCES)[:12])


def test_not_finite():
    factors = KNOWN[0].factor(ADMITTANCES)
    factors[2] = math.nan
    with pytest.raises(NoiseFitError, match="not finite"):
        noise_parameters.fit(ADMITTANCES, factors)


def test_factor_below_one():
    factors = KNOWN[0].factor(ADMITTANCES)
    factors[4] = 0.9
    with pytest.raises(NoiseFitError, match="point 4 has a noise factor of 0.9, below 1"):
        noise_parameters.fit(ADMITTANCES, factors)


def test_negative_conductance():
    admittances = ADMITTANCES.copy()
    admittances[3] = complex(-0.01, 0.002)
    with pytest.raises(NoiseFitError, match="no positive conductance"):
        noise_parameters.fit(admittances, np.full(len(admittances), 1.5))


def test_real_sources_only_fix_three_parameters():
    # With no source susceptance the column of Bs/Gs is zero, so Bopt cannot be found
    admittances = np.array([0.005, 0.01, 0.02, 0.04, 0.08], dtype=complex)
    with pytest.raises(NoiseFitError, match="do not fix the four noise parameters"):
        noise_parameters.fit(admittances, KNOWN[0].factor(admittances))


def test_no_real_optimum():
    # Factors that fall as Gs falls give a negative Gopt squared
    factors = 1 + 0.5 * (ADMITTANCES.real / 0.02)
    with pytest.raises(NoiseFitError, match="no real optimum|not positive"):
        noise_parameters.fit(ADMITTANCES, factors)


# Points around the optimum

def test_surrounded():
    assert noise_parameters.surrounded(REFLECTIONS, 0.38 * np.exp(-0.02j))
    assert not noise_parameters.surrounded(REFLECTIONS, 0.7 + 0j)


def test_surrounded_refuses_a_line():
    with pytest.raises(NoiseFitError, match="span no area"):
        noise_parameters.surrounded(np.array([0, 0.1, 0.2, 0.3]), 0.1 + 0j)
