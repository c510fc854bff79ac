import copy

import numpy as np
import pytest

from model import blocks, calibration, converter, network, parameters

LOAD1, LOAD2 = converter.LOAD1, converter.LOAD2


def uniform(ohm=1000.0, trip=1.05, **changes):
    """A parameter set with equal switches and plain numbers, for answers worked out by hand."""
    data = {
        "corner": "tt", "vdd": 1.8, "temperature_c": 27.0,
        "flying_f": [100e-12] * 4, "top_f": [0.1e-12] * 4, "bottom_f": [0.75e-12] * 4,
        "output1_f": 200e-12, "output2_f": 200e-12, "divider_ohm": 4e6,
        "switch_levels_v": {kind: [0.0, 2.0] for kind in parameters.SWITCHES},
        "switch_ohm": {kind: [ohm, ohm] for kind in parameters.SWITCHES},
        "clock_w": [2.4e-6, 1.65e-6, 1.3e-6], "drive_vdd_j": [2.6e-12, 3.1e-12], "drive_vin_j": [0.25e-12, 0.38e-12],
        "drive_static_w": [0.05e-6, 0.0],
        "trip_v": trip, "decision_delay_s": 4.5e-9, "decision_j": 160e-15, "comparator_stopped_w": 8e-9,
        "noise_v": 0.7e-3,
    }
    data.update(changes)
    return data


def bare_network(flying=100e-12, output=1e-7, ohm=1.0):
    """Stiff outputs, no plate parasitics and no divider."""
    matrix = np.zeros((network.NODES, network.NODES))
    for top, bottom in zip(network.TOP, network.BOTTOM):
        matrix[top, top] += flying + 1e-15
        matrix[bottom, bottom] += flying + 1e-15
        matrix[top, bottom] -= flying
        matrix[bottom, top] -= flying
    matrix[network.OUT1, network.OUT1] = matrix[network.OUT2, network.OUT2] = output
    return network.Circuit(matrix, lambda kind, level: ohm, LOAD1, LOAD2, 1e30)


# slow-switching limit against charge balance

def test_normal_outputs_follow_the_charge_balance():
    # (3 I1 + I2) / (16 f C) = 35 uA / 800 uS = 43.75 mV, (I1 + 3 I2) / (16 f C) = 31.25 mV
    average = converter.solve(bare_network(), 0, 0.5e6, 0.8).average
    assert average[network.OUT1] == pytest.approx(1.2 - 43.75e-3, abs=0.3e-3)
    assert average[network.OUT2] == pytest.approx(0.4 - 31.25e-3, abs=0.3e-3)


def test_high_outputs_follow_the_charge_balance():
    # each output loses only its own charge: I / (4 f C) = 50 mV and 25 mV
    average = converter.solve(bare_network(), 1, 0.5e6, 0.6).average
    assert average[network.OUT1] == pytest.approx(1.2 - 50e-3, abs=0.3e-3)
    assert average[network.OUT2] == pytest.approx(0.6 - 25e-3, abs=0.3e-3)


def test_doubling_the_clock_halves_the_drop():
    slow = converter.solve(bare_network(), 0, 0.5e6, 0.8).average[network.OUT1]
    fast = converter.solve(bare_network(), 0, 1e6, 0.8).average[network.OUT1]
    assert 1.2 - fast == pytest.approx((1.2 - slow) / 2, rel=0.02)


# fast-switching limit against the switch paths

def test_fast_switching_impedance_of_equal_switches():
    # Normal: the feed path 2 R, plus 3/4 R from the series charge string; High: 2 R plus R
    normal = converter.fast_switching_impedance(lambda kind, level: 1000.0, 0, 0.8)
    high = converter.fast_switching_impedance(lambda kind, level: 1000.0, 1, 0.6)
    assert normal == pytest.approx((2750, 2750), rel=0.002)
    assert high == pytest.approx((3000, 3000), rel=0.002)


def test_fast_switching_impedance_sees_each_switch_kind():
    def slow_tout1(kind, level):
        return 3000.0 if kind == "tout1" else 1000.0

    first, second = converter.fast_switching_impedance(slow_tout1, 0, 0.8)
    assert first == pytest.approx(4750, rel=0.002)
    assert second == pytest.approx(2750, rel=0.002)


# operating point

def test_losses_account_for_the_supplied_power():
    operating = converter.operate(parameters.from_dict(uniform()), 0, 2, 0.8)
    supplied = operating.input_w + operating.digital_w
    assert operating.output_w + sum(operating.losses.values()) == pytest.approx(supplied, rel=0.01)


def test_bottom_plate_loss_grows_with_the_plate():
    small = converter.operate(parameters.from_dict(uniform()), 0, 2, 0.8)
    large = converter.operate(parameters.from_dict(uniform(bottom_f=[1.5e-12] * 4)), 0, 2, 0.8)
    ratio = large.losses["bottom plate and junctions"] / small.losses["bottom plate and junctions"]
    assert 1.6 < ratio < 2.1
    assert large.efficiency < small.efficiency


def test_ripple_is_near_the_charge_of_one_phase():
    # about I1 T/4 over the rail and one flying capacitor, 10 uA x 0.5 us / 300 pF = 17 mV
    operating = converter.operate(parameters.from_dict(uniform()), 0, 2, 0.8)
    assert 4e-3 < operating.ripple1 < 17e-3


# calibration rule on the model

def test_pick_moves_to_high_when_normal_falls_short():
    measured = parameters.from_dict(uniform())
    assert calibration.pick(measured, 0.6)[0] == calibration.rule.Setting(1, 2)
    assert calibration.pick(measured, 0.8)[0] == calibration.rule.Setting(0, 2)


def test_pick_keeps_the_fast_clock_when_the_trip_is_out_of_reach():
    measured = parameters.from_dict(uniform(trip=2.5))
    assert calibration.pick(measured, 0.8)[0] == calibration.rule.Setting(1, 0)


def test_sweep_counts_steps_outside_the_window():
    steps = calibration.sweep(parameters.from_dict(uniform()), [0.6, 0.8, 1.0])
    assert [step.inside for step in steps] == [True, True, True]
    high_trip = calibration.sweep(parameters.from_dict(uniform(trip=1.7)), [1.0])
    assert high_trip[0].setting.mode == 1 and not high_trip[0].inside


# parameters

def test_worst_switch_in_either_order():
    first = uniform()
    first["switch_ohm"]["tin"] = [900.0, 2500.0]
    first["switch_ohm"]["bgnd"] = [1800.0, 700.0]
    second = copy.deepcopy(first)
    second["switch_ohm"]["tin"], second["switch_ohm"]["bgnd"] = [2500.0, 900.0], [700.0, 1800.0]
    assert parameters.from_dict(first).worst_ohm() == 2500.0
    assert parameters.from_dict(second).worst_ohm() == 2500.0


def test_missing_parameter_fails():
    data = uniform()
    del data["trip_v"]
    with pytest.raises(parameters.ParameterError, match="trip_v"):
        parameters.from_dict(data)


@pytest.mark.parametrize("name, value", [
    ("divider_ohm", "4 MOhm"), ("trip_v", float("nan")), ("flying_f", [100e-12] * 3), ("output1_f", -1e-12),
    ("corner", ""), ("clock_w", [1e-6, None, 1e-6]),
])
def test_garbled_parameter_fails(name, value):
    with pytest.raises(parameters.ParameterError):
        parameters.from_dict(uniform(**{name: value}))


def test_switch_levels_must_rise():
    data = uniform()
    data["switch_levels_v"]["ser"] = [0.5, 0.3]
    with pytest.raises(parameters.ParameterError, match="ser"):
        parameters.from_dict(data)


def test_parameters_survive_their_own_file(tmp_path):
    measured = parameters.from_dict(uniform())
    path = tmp_path / "tt.toml"
    path.write_text(parameters.dumps(measured, "a test"))
    assert parameters.load(path) == measured


def test_unreadable_parameter_file_fails(tmp_path):
    path = tmp_path / "tt.toml"
    path.write_text("corner = tt\n")
    with pytest.raises(parameters.ParameterError):
        parameters.load(path)


# block bench output

LOG = """switch_point tin 0.80 310.5
switch_point tin 0.60 300.25
switch_point bin 0.60 296
switch_point tout1 1.05 700
switch_point tout2 0.25 500
switch_point ser 0.30 900
switch_point bgnd 0.00 400
"""


def test_switch_curves_are_sorted_by_level():
    levels, ohms = blocks.switch_curves(LOG)
    assert levels["tin"] == [0.6, 0.8]
    assert ohms["tin"] == [300.25, 310.5]


def test_switch_curves_need_every_kind():
    with pytest.raises(blocks.spice.SimulationError, match="bgnd"):
        blocks.switch_curves(LOG.replace("switch_point bgnd 0.00 400\n", ""))


@pytest.mark.parametrize("line", ["switch_point tin 0.70 nan", "switch_point tin 0.70 -5", "switch_point gate 0.7 5"])
def test_bad_switch_point_fails(line):
    with pytest.raises(blocks.spice.SimulationError):
        blocks.switch_curves(LOG + line + "\n")


def test_block_deck_resolves_its_includes(tmp_path):
    benches = tmp_path / "benches"
    benches.mkdir()
    (benches / "probe.sp").write_text("* probe\n.include ../netlist/x.spice\n.param vdd=1.8\n.end\n")

    class Corner:
        header, netlist = "/run/header.spice", "/run/cells.spice"

    text = blocks.deck(benches / "probe.sp", Corner)
    lines = text.splitlines()
    assert lines[0] == "* probe"
    assert f'.include "{tmp_path}/netlist/x.spice"' in lines
    assert lines.index('.include "/run/header.spice"') > lines.index(".param vdd=1.8")
    assert lines[-1] == ".end" and lines.count(".end") == 1


def test_driver_fit_splits_leakage_from_switching():
    # 2 uW of leakage and 3.5 pJ a cycle in Normal, 4 pJ in High
    supply = {"driver_w_0": 2e-6 + 3.5e-12 * 2e6, "driver_w_1": 2e-6 + 4e-12 * 2e6, "driver_w_2": 2e-6 + 3.5e-12 * 0.5e6}
    static, normal, high = blocks.drive_fit(supply, "driver_w")
    assert static == pytest.approx(2e-6, rel=1e-9)
    assert normal == pytest.approx(3.5e-12, rel=1e-9)
    assert high == pytest.approx(4e-12, rel=1e-9)


def test_clock_at_one_megahertz_lies_between():
    steps = blocks.clock_steps({"clock_w_0": 2.4e-6, "clock_w_2": 1.2e-6})
    assert steps == pytest.approx([2.4e-6, 1.6e-6, 1.2e-6])
