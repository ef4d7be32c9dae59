import json
import math
import os
import re
import sys
import time
from pathlib import Path

import numpy as np
from scipy import optimize

from model import decks, equations, netlist, receiver, spice

ROOT = Path(__file__).resolve().parents[1]
GATE_AMPLITUDE_V = 31.6e-3
SENSITIVITY_BER = 1e-3
YIELD_SAMPLES = 20000


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"model: {name} is not set")
    return value


def kit_models(header_text):
    match = re.search(r"^\.lib\s+(\S+)/cornerMOSlv\.lib", header_text, re.M)
    if not match:
        raise netlist.NetlistError("the header names no cornerMOSlv.lib")
    return Path(match.group(1))


def pelgrom_coefficients(path):
    # threshold sigma of one device times sqrt(WL), in V*m
    text = Path(path).read_text()
    coefficients = {}
    for kind in ("nmos", "pmos"):
        match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_delvto_mm\s*=\s*(\S+)", text, re.M)
        if not match:
            raise netlist.NetlistError(f"no delvto mismatch for the lv {kind} in the kit")
        # the kit's figure is per sqrt(um^2)
        coefficients[kind] = netlist.spice_number(match.group(1)) * 1e-6
    return coefficients


def settled_step(time_axis, comparison, quiet, replica_gain, start=0.4e-6, cycles=10):
    # cycle means from the start, fitted with one exponential and taken at its end value
    period = cycles / decks.CARRIER_HZ
    starts = np.arange(start, time_axis[-1] - period, period)
    if len(starts) < 8:
        raise spice.SimulationError("step transient too short for a fit")
    means = []
    for begin in starts:
        grid = np.linspace(begin, begin + period, 20 * cycles * decks.POINTS_PER_CYCLE + 1)
        values = np.interp(grid, time_axis, comparison)
        means.append(np.sum((values[1:] + values[:-1]) / 2) / (len(grid) - 1))
    means = np.array(means)
    middles = starts + period / 2

    def curve(t, final, amount, tau):
        return final + amount * np.exp(-(t - start) / tau)

    guess = (means[-1], means[0] - means[-1], 0.5e-6)
    try:
        (final, amount, tau), _ = optimize.curve_fit(curve, middles, means, p0=guess, maxfev=5000)
    except RuntimeError as error:
        raise spice.SimulationError(f"step fit failed: {error}") from None
    residual = np.max(np.abs(curve(middles, final, amount, tau) - means))
    if not 0.05e-6 < tau < 5e-6 or residual > 0.02 * abs(final - quiet):
        raise spice.SimulationError(f"step does not settle on one time constant (tau {tau:.3g} s, "
                                    f"residual {residual:.3g} V)")
    return (final - quiet) / replica_gain, tau


def curvature_slope_factor(gate, current, bias, temperature_c, span=30e-3):
    # n from ln Id around the bias: Id'/(UT Id'') of a cubic fit, which is Id/(gm UT)
    # for an exponential device and takes the bend of moderate inversion into account
    keep = np.abs(gate - bias) <= span
    if keep.sum() < 10 or np.any(current[keep] <= 0):
        raise spice.SimulationError("pair sweep holds too few points or no current")
    coefficients = np.polyfit(gate[keep] - bias, np.log(current[keep]), 3)
    second, first = coefficients[1], coefficients[2]
    curvature = first * first + 2 * second
    if first <= 0 or curvature <= 0:
        raise spice.SimulationError("pair current does not rise and bend upward with its gate")
    return first / (curvature * equations.thermal_voltage(temperature_c))


def offset_sigma(core, coefficients, replica_gain, preamp_gain):
    # each side's threshold sigma, referred to the detector's input
    scale = {"pair": 1.0, "load": 1 / replica_gain, "preamp": 1 / replica_gain,
             "latch": 1 / (replica_gain * preamp_gain)}
    shares = {}
    for name, (stage, devices) in core.sides().items():
        kind = "pmos" if devices[0].model.endswith("pmos") else "nmos"
        area = sum(device.area for device in devices)
        sigma = coefficients[kind] / math.sqrt(area) * scale[stage]
        shares[stage] = shares.get(stage, 0.0) + sigma * sigma
    return math.sqrt(sum(shares.values())), {stage: math.sqrt(value) for stage, value in shares.items()}


def main():
    header = environment("SIGNOFF_HEADER")
    netlist_path = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    temperature = float(environment("SIGNOFF_TEMP"))
    corner = environment("SIGNOFF_CORNER")
    seed = int(os.environ.get("SIGNOFF_SEED") or 1)
    started = time.process_time()

    core = netlist.Core(Path(netlist_path).read_text())
    models = kit_models(Path(header).read_text())

    # core: bias, gains, drive and noise
    text = spice.run(decks.core_deck(header, netlist_path, core, ROOT / "benches" / "last_stage.inc"), folder)
    bias = spice.figures(text, ["gate", "source", "drain", "replica_gain", "preamp_gain", "quiet",
                                "gate_per_volt"])
    replica_gain = bias["replica_gain"]
    if replica_gain <= 0 or bias["preamp_gain"] <= 0 or bias["gate_per_volt"] <= 0:
        raise spice.SimulationError(f"core gains are not positive: {bias}")
    frequency, (output_noise, input_noise) = spice.table(folder / "noise_core.txt", 2)
    gain = output_noise / input_noise
    detector_noise = equations.integrated_noise(frequency, output_noise) / gain[0]
    bandwidth = equations.integrated_noise(frequency, gain / gain[0]) ** 2

    # the RF transistor alone at that bias
    spice.run(decks.pair_deck(header, core.rf_transistor(), bias["gate"], bias["source"], bias["drain"], 0.06),
              folder)
    sweep, (current,) = spice.table(folder / "pair.txt", 1)
    n = curvature_slope_factor(sweep, current, bias["gate"], temperature)
    pair_current = float(np.interp(bias["gate"], sweep, current))
    transconductance = float(np.interp(bias["gate"], sweep, np.gradient(current, sweep)))
    # n of an ideal exponential device at this bias, for comparison only
    exponential_n = equations.slope_factor(pair_current, transconductance, temperature)

    # RF chain in front of the gate
    text = spice.run(decks.chain_deck(header, netlist_path, core, ROOT / "benches" / "rf_source.inc"), folder)
    chain_gain_db = spice.figures(text, ["chain_gain_db"])["chain_gain_db"]
    _, (chain_noise,) = spice.table(folder / "noise_chain.txt", 1)
    rf_inphase = math.sqrt(2 * float(np.mean(chain_noise)) ** 2 * bandwidth)

    # transistor step at 31.6 mV on the gate
    drive = GATE_AMPLITUDE_V / bias["gate_per_volt"]
    spice.run(decks.step_deck(header, netlist_path, core, drive, ROOT / "benches" / "last_stage.inc"), folder)
    time_axis, (comparison, gate_wave) = spice.table(folder / "step.txt", 2)
    transistor_step, tau = settled_step(time_axis, comparison, bias["quiet"], replica_gain)
    last = time_axis >= time_axis[-1] - 50e-9
    gate_amplitude = (gate_wave[last].max() - gate_wave[last].min()) / 2

    model_step = float(equations.detector_step(GATE_AMPLITUDE_V, n, temperature))
    error_pct = 100 * abs(model_step - transistor_step) / abs(transistor_step)

    # offset and decisions
    coefficients = pelgrom_coefficients(models / "sg13g2_moslv_mismatch.lib")
    offset, shares = offset_sigma(core, coefficients, replica_gain, bias["preamp_gain"])
    parameters = {
        "generator": f"python3 -m model.bench, run by: signoff sim signoff/wake.toml model --corner {corner}",
        "corner": corner,
        "temperature_c": temperature,
        "vdd": float(environment("SIGNOFF_VDD")),
        "slope_factor": n,
        "exponential_slope_factor": exponential_n,
        "conversion_per_v": 1 / (4 * n * equations.thermal_voltage(temperature)),
        "pair_current_a": pair_current,
        "chain_gain_db": chain_gain_db,
        "detector_noise_v": detector_noise,
        "noise_bandwidth_hz": bandwidth,
        "rf_inphase_noise_v": rf_inphase,
        "replica_gain": replica_gain,
        "preamp_gain": bias["preamp_gain"],
        "offset_sigma_v": offset,
        "model_step_v": model_step,
        "transistor_step_v": transistor_step,
    }
    receiver.check(parameters)
    sensitivity = receiver.sensitivity(parameters, SENSITIVITY_BER)

    def rate(level):
        return lambda offset_draw: receiver.bit_error_rate(level, parameters, offset_draw)

    yield_60 = equations.yield_fraction(offset, rate(-60.0), YIELD_SAMPLES, seed)
    yield_66 = equations.yield_fraction(offset, rate(-66.0), YIELD_SAMPLES, seed)
    parameters.update(sensitivity_dbm=sensitivity, yield_60dbm=yield_60, yield_66dbm=yield_66)

    (folder / "model_parameters.json").write_text(json.dumps(parameters, indent=2) + "\n")

    figures = {
        "step_error_pct": error_pct,
        "sensitivity_dbm": sensitivity,
        "model_step_mv": 1e3 * model_step,
        "transistor_step_mv": 1e3 * transistor_step,
        "gate_mv": 1e3 * gate_amplitude,
        "slope_factor": n,
        "exponential_slope_factor": exponential_n,
        "conversion_per_v": parameters["conversion_per_v"],
        "pair_current_ua": 1e6 * pair_current,
        "replica_gain": replica_gain,
        "preamp_gain": bias["preamp_gain"],
        "chain_gain_db": chain_gain_db,
        "noise_uv": 1e6 * detector_noise,
        "rf_noise_uv": 1e6 * rf_inphase,
        "noise_bandwidth_mhz": 1e-6 * bandwidth,
        "offset_sigma_mv": 1e3 * offset,
        "offset_per_step": offset / model_step,
        "yield_60dbm": yield_60,
        "yield_66dbm": yield_66,
        "settle_tau_us": 1e6 * tau,
    }
    for stage, value in shares.items():
        figures[f"offset_{stage}_mv"] = 1e3 * value
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    # on stderr, so that it is no figure
    print(f"model: {time.process_time() - started + children_cpu():.0f} s of CPU", file=sys.stderr)


def children_cpu():
    times = os.times()
    return times.children_user + times.children_system


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, netlist.NetlistError, OSError, ValueError, KeyError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
