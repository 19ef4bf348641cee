import json
import math

import numpy as np
import pytest

from artivo import model
from artivo.model import Converter, ModelError

R = 20e3
FOLLOWER = 2e-6
SUPPLY_SLOPE = -200e-6     # A/V, MS opens as the gate falls
GATE_TOP = 2.5             # gate at which MS carries nothing


def parameters(copy=lambda supply, level: supply, gate_current=0.0, residual=0.0):
    """A converter with a linear MS, a given copy law at each output level, and a fast linear loop."""
    gates = np.linspace(1.5, 3.0, 61)
    vx = [0.1, 0.6, 1.1]
    vout = [0.8, 1.6, 2.5]
    supply = SUPPLY_SLOPE * (gates - GATE_TOP)
    tables = {"supply_a": [], "copy_a": [], "gate_a": []}
    for level in range(3):
        tables["supply_a"].append([supply.tolist()] * 3)
        tables["copy_a"].append([np.asarray(copy(supply, level)).tolist()] * 3)
        tables["gate_a"].append([np.full(gates.size, gate_current).tolist()] * 3)
    frequency = np.logspace(3, 8, 51)
    return {
        "f0_hz": 100e3, "vin_dc": 0.6, "vin_peak": 0.5, "vout": 1.6,
        "resistor": {"vin_v": [0.1, 1.1], "ohm": [R, R]},
        "follower_current_a": FOLLOWER,
        "mirror": {"gate_v": gates.tolist(), "vx_v": vx, "vout_v": vout, **tables},
        "slew_a": 10e-6,
        "loop": {"frequency_hz": frequency.tolist(),
                 "ota_s": model.pack(np.full(frequency.size, 1e-3)),
                 "series_ohm": model.pack(np.full(frequency.size, 50e3)),
                 "node_s": model.pack(1e-9 + 1j * 2 * math.pi * frequency * 13e-12),
                 "gate_s": model.pack(1j * 2 * math.pi * frequency * 10e-12),
                 "residual": model.pack(np.full(frequency.size, residual))},
        "z_clamp": {"zz_v": [0.5, 0.9, 1.1, 1.5], "current_a": [-0.5e-9, -0.1e-9, 0.1e-9, 0.5e-9],
                    "z_op_v": 1.0, "zz_op_v": 1.0},
        "x_node": {"vin_v": [0.1, 1.1], "excess_s": model.pack([0, 0])},
        "noise": {"frequency_hz": [1e2, 1e7], "output_a": [1e-12, 1e-12]},
        "bias_start_s": 1e-6,
    }


# GAIN ERROR
def test_ideal_mirror_gives_no_gain_error():
    assert abs(Converter(parameters()).gain_error_pct()) < 1e-6


def test_copy_ratio_gives_its_gain_error():
    high = Converter(parameters(copy=lambda supply, level: 1.01 * supply))
    low = Converter(parameters(copy=lambda supply, level: 0.98 * supply))
    assert high.gain_error_pct() == pytest.approx(1.0, abs=1e-3)
    assert low.gain_error_pct() == pytest.approx(-2.0, abs=1e-3)


@pytest.mark.parametrize("ratios", [(1.005, 1.0, 0.99), (0.99, 1.0, 1.005)])
def test_gain_error_picks_the_worst_output_level_in_either_order(ratios):
    converter = Converter(parameters(copy=lambda supply, level: ratios[level] * supply))
    assert converter.gain_error_pct() == pytest.approx(-1.0, abs=1e-3)


@pytest.mark.parametrize("values, expected", [([-2, 1], -2), ([1, -2], -2), ([2, -1], 2), ([-1, 2], 2)])
def test_worst_keeps_the_sign_of_the_largest_magnitude(values, expected):
    assert model.worst(values) == expected


# SETTLING
def test_single_pole_settles_in_ln100_time_constants():
    tau = 100e-9
    time = np.linspace(0, 3e-6, 30001)
    response = 1 - np.exp(-time / tau)
    assert model.settling_time(time, response, 0.01) == pytest.approx(tau * math.log(100), rel=1e-3)
    assert model.first_order_settling(1 / (2 * math.pi * tau)) == pytest.approx(tau * math.log(100))


def test_settling_time_takes_the_slower_of_two_curves_in_either_order():
    time = np.linspace(0, 5e-6, 50001)
    fast, slow = 1 - np.exp(-time / 50e-9), 1 - np.exp(-time / 200e-9)
    expected = 200e-9 * math.log(100)
    assert model.settling_time(time, [fast, slow], 0.01) == pytest.approx(expected, rel=1e-3)
    assert model.settling_time(time, [slow, fast], 0.01) == pytest.approx(expected, rel=1e-3)


def test_unsettled_record_is_refused():
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(ModelError, match="not settled"):
        model.settling_time(time, 1 - np.exp(-time / 1e-6) + 0.5 * time / 1e-6, 0.01)


def test_crossover_of_an_integrator():
    frequency = np.logspace(3, 8, 101)
    assert model.crossover(frequency, 1e6 / (1j * frequency)) == pytest.approx(1e6, rel=1e-6)


# DISTORTION
def test_spectrum_of_a_known_quadratic():
    phase = 2 * math.pi * np.arange(model.POINTS) / model.POINTS
    signal = np.sin(phase) + 0.01 * np.sin(phase) ** 2
    spectrum = model.spectrum_of(signal)
    assert spectrum.hd_dbc[0] == pytest.approx(20 * math.log10(0.005), abs=1e-6)
    assert spectrum.thd_dbc == pytest.approx(20 * math.log10(0.005), abs=1e-6)


def test_quadratic_copy_gives_its_second_harmonic():
    curvature = 100.0                                       # 1/A
    converter = Converter(parameters(copy=lambda supply, level: supply + curvature * supply ** 2))
    amplitude = 0.5 / R
    centre = 0.6 / R - FOLLOWER
    fundamental = amplitude * (1 + 2 * curvature * centre)  # slope of the copy at MS's mean current
    spectrum = converter.thd()
    assert spectrum.fundamental == pytest.approx(fundamental, rel=1e-4)
    assert spectrum.hd_dbc[0] == pytest.approx(20 * math.log10(curvature * amplitude ** 2 / 2 / fundamental), abs=0.01)


def test_linear_converter_has_no_distortion():
    assert Converter(parameters()).thd().thd_dbc < -150


def test_lagging_follower_copy_of_a_linear_loop_adds_no_distortion():
    assert Converter(parameters(residual=0.05j)).thd().thd_dbc < -150


# PARAMETER FILE
def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(ModelError, match="cannot read"):
        Converter.from_file(tmp_path / "parameters.json")


def test_garbled_parameter_file_fails(tmp_path):
    path = tmp_path / "parameters.json"
    path.write_text('{"f0_hz": 100e3, "vin_dc": ')
    with pytest.raises(ModelError, match="not a parameter file"):
        Converter.from_file(path)


def test_parameter_file_without_a_block_fails(tmp_path):
    values = parameters()
    del values["mirror"]
    path = tmp_path / "parameters.json"
    path.write_text(json.dumps(values))
    with pytest.raises(ModelError, match="lack mirror"):
        Converter.from_file(path)


@pytest.mark.parametrize("damage", ["nan", "shape", "text"])
def test_damaged_parameters_fail(damage):
    values = parameters()
    if damage == "nan":
        values["resistor"]["ohm"] = [R, float("nan")]
    elif damage == "shape":
        values["mirror"]["copy_a"] = values["mirror"]["copy_a"][:2]
    else:
        values["follower_current_a"] = "two microamps"
    with pytest.raises(ModelError):
        Converter(values)
