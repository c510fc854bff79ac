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
