import json
import math
from pathlib import Path

import numpy as np
import pytest

from model import bench, decks, equations, link, netlist, receiver, spice

CASES = Path(__file__).parent / "cases"
UT_27 = 1.380649e-23 * 300.15 / 1.602176634e-19


def parameters(**changes):
    values = {"temperature_c": 27.0, "slope_factor": 1.5, "chain_gain_db": 40.0,
              "detector_noise_v": 100e-6, "rf_inphase_noise_v": 0.0}
    values.update(changes)
    return values


# detector

def test_thermal_voltage():
    assert equations.thermal_voltage(27) == pytest.approx(25.865e-3, rel=1e-4)
    assert equations.thermal_voltage(70) / equations.thermal_voltage(0) == pytest.approx(343.15 / 273.15)


def test_step_small_signal_limit():
    # a^2/(4 n UT)
    amplitude, n = 1e-3, 1.5
    expected = amplitude ** 2 / (4 * n * UT_27)
    assert equations.detector_step(amplitude, n, 27) == pytest.approx(expected, rel=1e-3)


def test_step_large_signal_limit():
    # I0(x) -> e^x/sqrt(2 pi x), so the step -> a - n UT ln sqrt(2 pi a/(n UT))
    amplitude, n = 1.0, 1.5
    scale = n * UT_27
    x = amplitude / scale
    expected = amplitude - scale * 0.5 * math.log(2 * math.pi * x) + scale * math.log(1 + 1 / (8 * x))
    assert equations.detector_step(amplitude, n, 27) == pytest.approx(expected, rel=1e-4)


def test_step_at_the_reference_drive():
    # n UT ln I0(a/(n UT)) at 31.6 mV, n = 1.9, 70 C: the 4.4 mV of the first build
    assert equations.detector_step(31.6e-3, 1.9, 70) == pytest.approx(4.35e-3, rel=0.01)


def test_step_halves_when_n_doubles_in_the_small_signal_limit():
    small = equations.detector_step(0.5e-3, 1.2, 27)
    assert equations.detector_step(0.5e-3, 2.4, 27) == pytest.approx(small / 2, rel=1e-3)


def test_step_slope_is_the_derivative():
    amplitude, n, delta = 20e-3, 1.6, 1e-6
    numeric = (equations.detector_step(amplitude + delta, n, 27)
               - equations.detector_step(amplitude - delta, n, 27)) / (2 * delta)
    assert equations.detector_step_slope(amplitude, n, 27) == pytest.approx(numeric, rel=1e-5)
    assert equations.detector_step_slope(1e-4, n, 27) == pytest.approx(1e-4 / (2 * n * UT_27), rel=1e-3)


def test_slope_factor_from_bias():
    assert equations.slope_factor(1e-6, 1e-6 / (1.4 * UT_27), 27) == pytest.approx(1.4)
    with pytest.raises(ValueError):
        equations.slope_factor(1e-6, 0.0, 27)


def test_gate_amplitude_follows_level_and_gain():
    assert equations.gate_amplitude(-60, 40) == pytest.approx(31.6e-3)
    assert equations.gate_amplitude(-66, 40) == pytest.approx(31.6e-3 / 10 ** 0.3)
    assert equations.gate_amplitude(-60, 46) == pytest.approx(31.6e-3 * 10 ** 0.3)


# decisions

def test_q_function():
    assert equations.q_function(0.0) == pytest.approx(0.5)
    assert equations.q_function(3.0902) == pytest.approx(1e-3, rel=1e-3)
    assert equations.q_function(-1.0) == pytest.approx(1 - equations.q_function(1.0))


def test_error_probabilities_known_values():
    miss, false_one = equations.error_probabilities(4.0, 2.0, 1.0, 1.0)
    assert miss == pytest.approx(0.02275, rel=1e-3)
    assert false_one == pytest.approx(0.02275, rel=1e-3)


def test_error_probabilities_keep_their_own_sigma():
    # carrier-on noise sets the miss, carrier-off noise the false one, in either order
    miss, false_one = equations.error_probabilities(4.0, 2.0, 2.0, 1.0)
    assert miss == pytest.approx(equations.q_function(1.0))
    assert false_one == pytest.approx(equations.q_function(2.0))
    miss, false_one = equations.error_probabilities(4.0, 2.0, 1.0, 2.0)
    assert miss == pytest.approx(equations.q_function(2.0))
    assert false_one == pytest.approx(equations.q_function(1.0))


def test_offset_sign():
    # a positive offset raises the trip point: more misses, fewer false ones
    miss, false_one = equations.error_probabilities(4.0, 2.0, 1.0, 1.0, offset=0.5)
    assert miss == pytest.approx(equations.q_function(1.5))
    assert false_one == pytest.approx(equations.q_function(2.5))


def test_bit_error_rate_has_equal_priors():
    miss, false_one = equations.error_probabilities(4.0, 2.0, 2.0, 1.0)
    assert equations.bit_error_rate(4.0, 2.0, 2.0, 1.0) == pytest.approx((miss + false_one) / 2)


def test_sensitivity_known_answer():
    def rate(level):
        return float(equations.q_function(3.0902 * 10 ** ((level + 70) / 20)))

    assert equations.sensitivity(rate, 1e-3) == pytest.approx(-70, abs=1e-3)


def test_sensitivity_out_of_range_raises():
    with pytest.raises(ValueError):
        equations.sensitivity(lambda level: 0.5, 1e-3)
    with pytest.raises(ValueError):
        equations.sensitivity(lambda level: 0.0, 1e-3)


# noise and offset

def test_integrated_noise_of_a_flat_density():
    frequency = np.linspace(0, 1e6, 101)
    assert equations.integrated_noise(frequency, np.full(101, 1e-6)) == pytest.approx(1e-3)
    assert equations.integrated_noise(frequency, np.full(101, 1e-6), low=0.75e6) == pytest.approx(0.5e-3)


def test_integrated_noise_rejects_garbled_tables():
    with pytest.raises(ValueError):
        equations.integrated_noise([1.0, 3.0, 2.0], [1e-6] * 3)
    with pytest.raises(ValueError):
        equations.integrated_noise([1.0, 2.0, 3.0], [1e-6, float("nan"), 1e-6])
    with pytest.raises(ValueError):
        equations.integrated_noise([1.0], [1e-6])


def test_pelgrom_sigma():
    assert equations.pelgrom_sigma(3.9e-9, 30e-6, 5e-6) == pytest.approx(0.3184e-3, rel=1e-3)
    with pytest.raises(ValueError):
        equations.pelgrom_sigma(3.9e-9, 0.0, 5e-6)


def test_yield_of_a_one_sigma_window():
    fraction = equations.yield_fraction(1.0, lambda offset: 0.0 if abs(offset) < 1 else 1.0, 20000, 1)
    assert fraction == pytest.approx(0.6827, abs=0.01)


def test_yield_is_repeatable():
    def rate(offset):
        return 0.0 if offset < 0.3 else 1.0

    assert equations.yield_fraction(1.0, rate, 2000, 7) == equations.yield_fraction(1.0, rate, 2000, 7)


# receiver and link

def test_receiver_step_at_reference():
    values = parameters(slope_factor=1.9, temperature_c=70.0)
    assert receiver.step(-60, values) == pytest.approx(4.35e-3, rel=0.01)


def test_receiver_sigmas_carry_rf_noise_only_with_carrier():
    values = parameters(rf_inphase_noise_v=200e-6)
    on, off = receiver.sigmas(-60, values)
    assert off == pytest.approx(100e-6)
    assert on > off
    slope = equations.detector_step_slope(31.6e-3, 1.5, 27)
    assert on == pytest.approx(math.hypot(100e-6, slope * 200e-6))


def test_receiver_sensitivity_matches_a_hand_solution():
    # no RF noise: Q(step/2 sigma) = 1e-3 at step = 2 * 3.0902 * sigma
    values = parameters()
    target_step = 2 * 3.0902 * 100e-6
    level = receiver.sensitivity(values)
    assert receiver.step(level, values) == pytest.approx(target_step, rel=1e-3)


def test_missing_or_garbled_parameter_raises():
    values = parameters()
    del values["slope_factor"]
    with pytest.raises(KeyError):
        receiver.error_probabilities(-60, values)
    with pytest.raises(ValueError):
        receiver.error_probabilities(-60, parameters(detector_noise_v="1e-4"))
    with pytest.raises(ValueError):
        receiver.error_probabilities(-60, parameters(slope_factor=-1.5))


def test_load_parameters(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(parameters()))
    assert link.load_parameters(path)["slope_factor"] == 1.5
    path.write_text("{slope_factor: 1.5")
    with pytest.raises(ValueError):
        link.load_parameters(path)
    values = parameters()
    del values["chain_gain_db"]
    path.write_text(json.dumps(values))
    with pytest.raises(KeyError):
        link.load_parameters(path)


def test_recorded_parameters_load():
    values = link.load_parameters(CASES / "model_parameters_tt.json")
    assert "model.bench" in values["generator"]
    miss, false_one = link.error_probabilities(-60, values)
    assert miss < 1e-6 and false_one < 1e-6


def test_link_error_probabilities_order():
    # with RF noise only the carrier-on decision is noisier, so the miss comes first and is larger
    values = parameters(rf_inphase_noise_v=2e-3)
    miss, false_one = link.error_probabilities(-72, values)
    assert miss > false_one


def test_received_bits():
    rng = np.random.default_rng(1)
    sent = [0, 1] * 500
    assert link.received_bits(sent, -40, parameters(), rng) == sent
    # far below sensitivity every decision is a coin toss
    received = link.received_bits(sent, -120, parameters(), rng)
    errors = sum(a != b for a, b in zip(sent, received))
    assert 400 < errors < 600
    with pytest.raises(ValueError):
        link.received_bits([0, 2], -60, parameters(), rng)


def test_received_bits_follow_each_probability():
    # on-noise large, off-noise small: the errors are misses of sent ones
    values = parameters(rf_inphase_noise_v=3e-3)
    miss, false_one = link.error_probabilities(-74, values)
    rng = np.random.default_rng(3)
    ones = link.received_bits([1] * 4000, -74, values, rng)
    zeros = link.received_bits([0] * 4000, -74, values, rng)
    assert ones.count(0) / 4000 == pytest.approx(miss, abs=0.02)
    assert zeros.count(1) / 4000 == pytest.approx(false_one, abs=0.02)


# ngspice output

def test_figures_parse():
    text = "noise\nfigure gate 0.38\nfigure drain 3.6e-01\n"
    assert spice.figures(text, ["gate", "drain"]) == {"gate": 0.38, "drain": 0.36}


def test_figures_missing_garbled_or_repeated_raise():
    text = (CASES / "model_garbled.log").read_text()
    with pytest.raises(spice.SimulationError):
        spice.figures(text, ["gate", "source"])
    with pytest.raises(spice.SimulationError):
        spice.figures("figure gate 0.38\n", ["gate", "drain"])
    with pytest.raises(spice.SimulationError):
        spice.figures("figure gate 0.38\nfigure gate 0.39\n", ["gate"])
    with pytest.raises(spice.SimulationError):
        spice.figures("figure gate 0.3x8\n", ["gate"])


def test_table(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text("1 10 1 20\n2 11 2 21\n")
    axis, (first, second) = spice.table(path, 2)
    assert list(axis) == [1, 2] and list(second) == [20, 21]
    with pytest.raises(spice.SimulationError):
        spice.table(path, 1)
    path.write_text("1 10 1 20\n2 eleven 2 21\n")
    with pytest.raises(spice.SimulationError):
        spice.table(path, 2)
    with pytest.raises(spice.SimulationError):
        spice.table(tmp_path / "absent.txt", 2)


def test_log_with_an_error_fails():
    text = (CASES / "model_failed.log").read_text()
    with pytest.raises(spice.SimulationError):
        spice.check_log("step.sp", 0, text)
    with pytest.raises(spice.SimulationError):
        spice.check_log("step.sp", 1, "No. of Data Rows : 1\n")
    with pytest.raises(spice.SimulationError):
        spice.check_log("core.sp", 0, "Warning: singular matrix:  check node n.xcore.x43#GP\n")
    spice.check_log("core.sp", 0, "OSDI(debug) n.xbias.xrd.nr1: WARNING: V(i2,c) voltage is greater "
                                  "than specified by vmax\nNo. of Data Rows : 1\n")


# netlist

def test_spice_numbers():
    assert netlist.spice_number("15u") == pytest.approx(15e-6)
    assert netlist.spice_number("2.4meg") == pytest.approx(2.4e6)
    assert netlist.spice_number("5.1p") == pytest.approx(5.1e-12)
    with pytest.raises(netlist.NetlistError):
        netlist.spice_number("u15")


def test_core_finds_devices_of_the_flat_netlist():
    core = netlist.Core((CASES / "model_core_flat.spice").read_text())
    assert not core.hierarchical
    assert core.probe("detector", "gate") == "xcore.xdet_gate"
    rf = core.rf_transistor()
    assert [device.line.split()[0] for device in rf] == ["X9", "X10"]
    sides = core.sides()
    assert sum(device.area for device in sides["detector_rf"][1]) == pytest.approx(150e-12)
    assert sum(device.area for device in sides["replica_rf"][1]) == pytest.approx(150e-12)
    assert sides["detector_loadp"][0] == "load"
    # the MOS-C on dp and the output inverter on outn are no side of anything
    assert [device.line.split()[0] for device in sides["preamp_dp"][1]] == ["X3"]
    assert [device.line.split()[0] for device in sides["latch_cross_pmos_outn"][1]] == ["X19"]


def test_core_missing_device_raises():
    text = (CASES / "model_core_flat.spice").read_text()
    cut = "\n".join(line for line in text.splitlines() if not line.startswith(("X9 ", "X10 ")))
    with pytest.raises(netlist.NetlistError):
        netlist.Core(cut).rf_transistor()
    with pytest.raises(netlist.NetlistError):
        netlist.Core("* nothing\n")


def test_core_reads_the_schematic():
    root = Path(__file__).resolve().parents[1]
    text = "".join((root / "spice" / name).read_text()
                   for name in ("core.spice", "detector.spice", "preamp.spice", "strongarm.spice"))
    core = netlist.Core(text)
    assert core.hierarchical
    assert core.probe("detector", "gate") == "xcore.xdet.gate"
    assert sum(device.area for device in core.rf_transistor()) == pytest.approx(150e-12)


# bench arithmetic

def test_pelgrom_coefficients_from_the_kit_file(tmp_path):
    coefficients = bench.pelgrom_coefficients(CASES / "model_mismatch.lib")
    assert coefficients["nmos"] == pytest.approx(3.9e-9)
    assert coefficients["pmos"] == pytest.approx(2.2e-9)
    (tmp_path / "mismatch.lib").write_text(".param sg13g2_lv_nmos_delvto_mm = 0.0039\n")
    with pytest.raises(netlist.NetlistError):
        bench.pelgrom_coefficients(tmp_path / "mismatch.lib")
    with pytest.raises(OSError):
        bench.pelgrom_coefficients(tmp_path / "absent.lib")


def test_offset_sigma_of_the_flat_case():
    core = netlist.Core((CASES / "model_core_flat.spice").read_text())
    coefficients = {"nmos": 3.9e-9, "pmos": 2.2e-9}
    total, shares = bench.offset_sigma(core, coefficients, 2.0, 4.0)
    pair = math.sqrt(2 * (3.9e-9 / math.sqrt(150e-12)) ** 2 + 2 * (3.9e-9 / math.sqrt(288e-12)) ** 2)
    assert shares["pair"] == pytest.approx(pair)
    # four loads of 100 um2 behind the detector's gain of 2
    assert shares["load"] == pytest.approx(2 * 2.2e-9 / math.sqrt(100e-12) / 2)
    assert shares["latch"] < shares["pair"]
    assert total == pytest.approx(math.sqrt(sum(value ** 2 for value in shares.values())))


def test_settled_step_of_an_exponential_with_ripple():
    time_axis = np.arange(0, 0.9e-6, 1 / (25 * decks.CARRIER_HZ))
    wave = 4e-3 - 9e-3 * np.exp(-time_axis / 0.5e-6) + 2e-3 * np.sin(2 * np.pi * decks.CARRIER_HZ * time_axis)
    step, tau = bench.settled_step(time_axis, wave, -6e-3, 2.0)
    assert step == pytest.approx(5e-3, rel=1e-3)
    assert tau == pytest.approx(0.5e-6, rel=1e-2)


def test_settled_step_refuses_a_ramp():
    time_axis = np.arange(0, 0.9e-6, 1 / (25 * decks.CARRIER_HZ))
    with pytest.raises(spice.SimulationError):
        bench.settled_step(time_axis, 1e4 * time_axis ** 2, 0.0, 2.0)


def test_curvature_slope_factor_of_an_exponential():
    gate = np.arange(0.3, 0.46, 0.25e-3)
    current = 1e-6 * np.exp((gate - 0.38) / (1.45 * equations.thermal_voltage(70)))
    assert bench.curvature_slope_factor(gate, current, 0.38, 70) == pytest.approx(1.45, rel=1e-4)


def test_curvature_slope_factor_of_a_square_law():
    # I = k (V - VT)^2: I'/(UT I'') = (V - VT)/UT
    gate = np.arange(0.5, 0.7, 0.25e-3)
    current = 1e-4 * (gate - 0.3) ** 2
    expected = 0.3 / equations.thermal_voltage(27)
    assert bench.curvature_slope_factor(gate, current, 0.6, 27) == pytest.approx(expected, rel=1e-2)


def test_curvature_slope_factor_refuses_a_falling_current():
    gate = np.arange(0.3, 0.46, 0.25e-3)
    with pytest.raises(spice.SimulationError):
        bench.curvature_slope_factor(gate, 1e-6 * np.exp(-gate / 0.04), 0.38, 27)
