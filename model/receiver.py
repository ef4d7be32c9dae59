import math

from model import equations

# every figure the level-dependent model reads, in SI units
REQUIRED = (
    "temperature_c",
    "slope_factor",
    "chain_gain_db",
    "detector_noise_v",
    "rf_inphase_noise_v",
)


def check(parameters):
    missing = [name for name in REQUIRED if name not in parameters]
    if missing:
        raise KeyError(f"model parameters lack {', '.join(missing)}")
    for name in REQUIRED:
        value = parameters[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"model parameter {name} = {value!r} is not a finite number")
    for name in ("slope_factor", "detector_noise_v"):
        if parameters[name] <= 0:
            raise ValueError(f"model parameter {name} = {parameters[name]} must be positive")
    if parameters["rf_inphase_noise_v"] < 0:
        raise ValueError("model parameter rf_inphase_noise_v is negative")


def amplitude(level_dbm, parameters):
    return equations.gate_amplitude(level_dbm, parameters["chain_gain_db"])


def step(level_dbm, parameters):
    return float(equations.detector_step(amplitude(level_dbm, parameters),
                                         parameters["slope_factor"], parameters["temperature_c"]))


def sigmas(level_dbm, parameters):
    # (carrier on, carrier off). The RF chain's in-phase noise reaches the output through the
    # detector's slope, which is zero without a carrier; its square is left out (see the notes).
    slope = float(equations.detector_step_slope(amplitude(level_dbm, parameters),
                                                parameters["slope_factor"], parameters["temperature_c"]))
    detector = parameters["detector_noise_v"]
    on = equations.combined_sigma(detector, slope * parameters["rf_inphase_noise_v"])
    return on, detector


def error_probabilities(level_dbm, parameters, offset=0.0):
    check(parameters)
    level_step = step(level_dbm, parameters)
    sigma_on, sigma_off = sigmas(level_dbm, parameters)
    return equations.error_probabilities(level_step, level_step / 2, sigma_on, sigma_off, offset)


def bit_error_rate(level_dbm, parameters, offset=0.0):
    miss, false_one = error_probabilities(level_dbm, parameters, offset)
    return 0.5 * (miss + false_one)


def sensitivity(parameters, target=1e-3):
    check(parameters)
    return equations.sensitivity(lambda level: bit_error_rate(level, parameters), target)
