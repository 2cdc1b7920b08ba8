"""Two-port noise parameters"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.spatial import Delaunay, QhullError

BOLTZMANN = 1.380649e-23
REFERENCE_TEMPERATURE = 290.0
REFERENCE_IMPEDANCE = 50.0
LEAST_POINTS = 4
FIT_TOLERANCE_DB = 0.01

# A source impedance is a noiseless resistor, an inductor and a capacitor in series. Where a point wants no
# inductance or no capacitance, those stand at 1 fH and 1 uF. The capacitor is bypassed by 1 mH, so that the
# amplifier's input keeps its DC path to the source.
LEAST_INDUCTANCE = 1e-15
GREATEST_CAPACITANCE = 1e-6
BYPASS = 1e-3


class NoiseFitError(ValueError):
    """Noise figures that cannot be fitted as one linear two-port's."""


@dataclass(frozen=True)
class NoiseParameters:
    """F = fmin + rn/Gs*|Ys - y_opt|^2, with fmin a factor, y_opt in siemens and rn in ohms."""

    fmin: float
    y_opt: complex
    rn: float

    @property
    def fmin_db(self):
        return 10 * math.log10(self.fmin)

    def gamma_opt(self, reference=REFERENCE_IMPEDANCE):
        admittance = 1 / reference
        return (admittance - self.y_opt) / (admittance + self.y_opt)

    def factor(self, admittance):
        admittance = np.asarray(admittance, dtype=complex)
        return self.fmin + self.rn / admittance.real * np.abs(admittance - self.y_opt) ** 2


@dataclass(frozen=True)
class Fit:
    parameters: NoiseParameters
    worst_error_db: float


def source_elements(reflection, frequency, reference=REFERENCE_IMPEDANCE):
    """Resistance, inductance and capacitance of the source network that reflects so at one frequency."""
    omega = 2 * math.pi * frequency
    impedance = reference * (1 + reflection) / (1 - reflection)
    if impedance.real <= 0:
        raise NoiseFitError(f"a source reflection of {abs(reflection):.3f} has no positive resistance")
    if impedance.imag >= 0:
        return impedance.real, max(impedance.imag / omega, LEAST_INDUCTANCE), GREATEST_CAPACITANCE
    return impedance.real, LEAST_INDUCTANCE, -1 / (omega * impedance.imag)


def source_impedance(elements, frequencies):
    """Impedance of the source network at each frequency."""
    resistance, inductance, capacitance = elements
    omega = 2 * math.pi * np.asarray(frequencies, dtype=float)
    return resistance + 1j * omega * inductance + 1 / (1j * omega * capacitance + 1 / (1j * omega * BYPASS))


def factor_from_input_noise(input_noise, impedance):
    """Noise factor at a source impedance from the noise referred to the source's EMF, in V/sqrt(Hz).

    A source of impedance Zs at 290 K has an open-circuit noise of 4 k T0 Re(Zs) per hertz, since its reactance
    makes no noise, and that noise passes to the output exactly as the EMF does. The noise referred to the EMF
    holds every other source in the circuit, so F = 1 + vn^2 / (4 k T0 Re(Zs)).
    """
    impedance = np.asarray(impedance, dtype=complex)
    if np.any(impedance.real <= 0):
        raise NoiseFitError("a source impedance without a positive real part makes no noise to compare with")
    return 1 + np.asarray(input_noise, dtype=float) ** 2 / (4 * BOLTZMANN * REFERENCE_TEMPERATURE * impedance.real)


def fit(admittances, factors, tolerance_db=FIT_TOLERANCE_DB):
    """Fit the noise parameters to noise factors at source admittances by Lane's linear least squares.

    Expanding F = Fmin + Rn/Gs*|Ys - Yopt|^2 gives F = A + B*(Gs + Bs^2/Gs) + C/Gs + D*Bs/Gs, linear in
    A = Fmin - 2*Rn*Gopt, B = Rn, C = Rn*|Yopt|^2 and D = -2*Rn*Bopt.
    """
    admittances = np.asarray(admittances, dtype=complex).ravel()
    factors = np.asarray(factors, dtype=float).ravel()

    # Check the points
    if admittances.shape != factors.shape:
        raise NoiseFitError(f"{len(admittances)} source admittances but {len(factors)} noise factors")
    if len(factors) < LEAST_POINTS:
        raise NoiseFitError(f"{len(factors)} source admittances where the fit needs {LEAST_POINTS} or more")
    if not (np.all(np.isfinite(admittances)) and np.all(np.isfinite(factors))):
        raise NoiseFitError("a source admittance or a noise factor is not finite")
    if np.any(admittances.real <= 0):
        raise NoiseFitError("a source admittance has no positive conductance")
    if np.any(factors < 1):
        bad = int(np.argmin(factors))
        raise NoiseFitError(f"point {bad} has a noise factor of {factors[bad]:.6g}, below 1")

    # Solve the linear form with its columns scaled to one
    conductance, susceptance = admittances.real, admittances.imag
    columns = np.column_stack(
        [
            np.ones_like(conductance),
            conductance + susceptance**2 / conductance,
            1 / conductance,
            susceptance / conductance,
        ]
    )
    scale = np.linalg.norm(columns, axis=0)
    if np.any(scale == 0) or np.linalg.matrix_rank(columns / np.where(scale == 0, 1, scale)) < 4:
        raise NoiseFitError("the source admittances do not fix the four noise parameters")
    weighted = columns / scale / factors[:, None]
    solution, *_ = np.linalg.lstsq(weighted, np.ones_like(factors), rcond=None)
    a, b, c, d = solution / scale

    # Recover the parameters
    if b <= 0:
        raise NoiseFitError(f"the fit gives a noise resistance of {b:.6g} ohm, which is not positive")
    b_opt = -d / (2 * b)
    g_squared = c / b - b_opt**2
    if g_squared <= 0:
        raise NoiseFitError("the fit gives no real optimum source conductance")
    g_opt = math.sqrt(g_squared)
    parameters = NoiseParameters(fmin=a + 2 * b * g_opt, y_opt=complex(g_opt, b_opt), rn=b)
    if parameters.fmin < 1:
        raise NoiseFitError(f"the fit gives a least noise factor of {parameters.fmin:.6g}, below 1")

    # Check every point against the fit
    errors = 10 * np.log10(parameters.factor(admittances) / factors)
    worst = int(np.argmax(np.abs(errors)))
    if abs(errors[worst]) > tolerance_db:
        raise NoiseFitError(
            f"the points do not follow one two-port's noise: point {worst} is {errors[worst]:+.4f} dB off the fit, "
            f"beyond {tolerance_db} dB"
        )
    return Fit(parameters, float(abs(errors[worst])))


def surrounded(reflections, reflection):
    """Whether a reflection coefficient lies inside the convex hull of others."""
    points = np.column_stack([np.real(reflections), np.imag(reflections)])
    try:
        hull = Delaunay(points)
    except QhullError as error:
        raise NoiseFitError(f"the source points span no area ({error})") from error
    return bool(hull.find_simplex([[reflection.real, reflection.imag]])[0] >= 0)
