import math

import numpy as np
from scipy import optimize, special

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# -60 dBm on a matched 50 ohm load, peak
REFERENCE_DBM = -60.0
REFERENCE_PEAK_V = 316e-6


def thermal_voltage(temperature_c):
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise ValueError(f"temperature {temperature_c} C is below absolute zero")
    return BOLTZMANN * kelvin / CHARGE


def log_bessel_i0(x):
    # i0e keeps large arguments finite
    x = np.abs(np.asarray(x, dtype=float))
    return np.log(special.i0e(x)) + x


def bessel_ratio(x):
    x = np.abs(np.asarray(x, dtype=float))
    return special.i1e(x) / special.i0e(x)


# detector

def gate_amplitude(level_dbm, chain_gain_db):
    return REFERENCE_PEAK_V * 10 ** ((level_dbm - REFERENCE_DBM + chain_gain_db) / 20)


def slope_factor(current, transconductance, temperature_c):
    # weak-inversion n from the bias point, n = Id/(gm UT)
    if current <= 0 or transconductance <= 0:
        raise ValueError(f"no bias: Id {current}, gm {transconductance}")
    return current / (transconductance * thermal_voltage(temperature_c))


def detector_step(amplitude, n, temperature_c):
    # the DC gate step that moves the pair as much as the carrier does
    scale = n * thermal_voltage(temperature_c)
    return scale * log_bessel_i0(amplitude / scale)


def detector_step_slope(amplitude, n, temperature_c):
    # d(step)/d(amplitude), which passes in-phase RF noise to the output
    return bessel_ratio(amplitude / (n * thermal_voltage(temperature_c)))


# noise

def q_function(x):
    return 0.5 * special.erfc(np.asarray(x, dtype=float) / math.sqrt(2))


def integrated_noise(frequency, density, low=None, high=None):
    # rms from a one-sided density in V/sqrt(Hz), trapezoids in frequency
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency.size < 2 or frequency.shape != density.shape:
        raise ValueError("noise table needs two or more points of frequency and density")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("noise density is not a finite positive number")
    if np.any(np.diff(frequency) <= 0):
        raise ValueError("noise frequencies do not rise")
    keep = np.ones(frequency.size, dtype=bool)
    if low is not None:
        keep &= frequency >= low
    if high is not None:
        keep &= frequency <= high
    if keep.sum() < 2:
        raise ValueError("noise band holds fewer than two points")
    power = density[keep] ** 2
    band = np.diff(frequency[keep])
    return math.sqrt(float(np.sum(band * (power[1:] + power[:-1]) / 2)))


def combined_sigma(*parts):
    return math.sqrt(sum(part * part for part in parts))


# decision

def error_probabilities(step, threshold, sigma_on, sigma_off, offset=0.0):
    # (miss with the carrier on, false one with it off); the offset adds to the threshold
    if sigma_on <= 0 or sigma_off <= 0:
        raise ValueError("noise sigma must be positive")
    miss = float(q_function((step - threshold - offset) / sigma_on))
    false_one = float(q_function((threshold + offset) / sigma_off))
    return miss, false_one


def bit_error_rate(step, threshold, sigma_on, sigma_off, offset=0.0):
    # equal priors
    miss, false_one = error_probabilities(step, threshold, sigma_on, sigma_off, offset)
    return 0.5 * (miss + false_one)


def sensitivity(error_rate_at_level, target=1e-3, low_dbm=-110.0, high_dbm=-20.0):
    # lowest level whose error rate meets the target; the rate falls with level
    def excess(level):
        return math.log10(max(error_rate_at_level(level), 1e-300)) - math.log10(target)

    if excess(high_dbm) > 0:
        raise ValueError(f"error rate above {target} even at {high_dbm} dBm")
    if excess(low_dbm) < 0:
        raise ValueError(f"error rate below {target} already at {low_dbm} dBm")
    return optimize.brentq(excess, low_dbm, high_dbm, xtol=1e-4)


# offset

def pelgrom_sigma(coefficient, width, length):
    # threshold mismatch of a pair, A_VT/sqrt(WL)
    if width <= 0 or length <= 0:
        raise ValueError(f"device area {width} x {length} is not positive")
    return coefficient / math.sqrt(width * length)


def yield_fraction(offset_sigma, error_rate_at_offset, samples=20000, seed=1, limit=1e-3):
    # fraction of offset draws whose error rate meets the limit
    rng = np.random.default_rng(seed)
    offsets = rng.normal(0.0, offset_sigma, samples)
    passed = sum(1 for offset in offsets if error_rate_at_offset(offset) <= limit)
    return passed / samples
