import pytest

from gamut import spice, steady


def test_efficiency_of_known_powers():
    values = {"pin": 14e-6, "pdig": 2e-6, "pout1": 11e-6, "pout2": 1.8e-6}
    assert steady.efficiency_pct(values) == pytest.approx(80.0)


def test_efficiency_counts_digital_power_against_the_converter():
    more = steady.efficiency_pct({"pin": 14e-6, "pdig": 4e-6, "pout1": 11e-6, "pout2": 1.8e-6})
    less = steady.efficiency_pct({"pin": 14e-6, "pdig": 2e-6, "pout1": 11e-6, "pout2": 1.8e-6})
    assert more < less


def test_efficiency_without_input_power_fails():
    with pytest.raises(spice.SimulationError):
        steady.efficiency_pct({"pin": 0.0, "pdig": 0.0, "pout1": 11e-6, "pout2": 1.8e-6})


def test_missing_power_fails():
    with pytest.raises(KeyError):
        steady.efficiency_pct({"pin": 14e-6, "pout1": 11e-6, "pout2": 1.8e-6})


def test_decision_run_stops_before_the_window():
    setting = steady.rule.Setting(0, 0)
    text = steady.deck(setting, 0.8, "/root", "h.spice", "n.spice", measured=False)
    assert "steady_window.spice" not in text
    assert f".tran 2n {steady.DECIDED_US:g}u" in text
    assert text.count("find v(above)") == 8


def test_first_decision_run_ends_after_one_strobe():
    setting = steady.rule.Setting(0, 0)
    text = steady.deck(setting, 0.6, "/root", "h.spice", "n.spice", measured=False, decisions=1)
    assert text.count("find v(above)") == 1
    assert "t_stop=4.6u" in text
    assert ".tran 2n 4.7u" in text


def test_measured_run_takes_every_decision():
    with pytest.raises(ValueError):
        steady.deck(steady.rule.Setting(0, 2), 0.8, "/root", "h.spice", "n.spice", measured=True, decisions=1)


def test_measured_run_covers_one_slowest_period():
    setting = steady.rule.Setting(1, 2)
    text = steady.deck(setting, 0.6, "/root", "h.spice", "n.spice", measured=True)
    assert "steady_window.spice" in text
    assert f".tran 2n {steady.WINDOW_US[1]:g}u" in text
    assert "t_stop=8.1u" in text
    assert steady.WINDOW_US[1] - steady.WINDOW_US[0] == 1 / 0.5
    assert "mode_level=1 div1_level=1 div0_level=0 fsw=500000" in text


def test_only_the_last_step_is_measured_at_once():
    assert [steady.measured_last(steady.rule.Setting(0, step)) for step in (0, 1, 2)] == [False, False, True]
