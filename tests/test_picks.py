import math

import pytest

from gamut import picks

PRINTED = """steady tt vin=0.6: pick_mode=1, pick_frequency_mhz=0.5, vout1_min_v=1.102
steady tt vin=1: pick_mode=0, pick_frequency_mhz=0.5, vout1_min_v=1.43
startup tt vin=0.6: mode_final=1.8, freq1_final=1.79, freq0_final=0.002, ready_us=39.2
startup ff_hot vin=0.6: mode_final=none, freq1_final=1.97, freq0_final=0.001
"""


def test_reads_the_line_of_its_own_point():
    assert picks.figures(PRINTED, "steady", "tt", 1.0)["vout1_min_v"] == 1.43
    assert picks.figures(PRINTED, "steady", "tt", 0.6)["pick_mode"] == 1


def test_reads_the_point_however_signoff_wrote_it():
    assert picks.figures("startup tt vin=1.0: ready_us=27.1\n", "startup", "tt", 1.0)["ready_us"] == 27.1
    with pytest.raises(ValueError):
        picks.figures("startup tt vin=1.05: ready_us=27.1\n", "startup", "tt", 1.0)


def test_missing_point_fails():
    with pytest.raises(ValueError):
        picks.figures(PRINTED, "steady", "ff_hot", 0.6)


def test_logic_pick_from_pins():
    values = picks.figures(PRINTED, "startup", "tt", 0.6)
    assert picks.logic_pick(values, 1.8) == (1, 0.5)
    assert picks.logic_pick({"mode_final": 0.0, "freq1_final": 0.0, "freq0_final": 1.8}, 1.8) == (0, 1.0)
    assert picks.logic_pick({"mode_final": 1.8, "freq1_final": 0.0, "freq0_final": 0.0}, 1.8) == (1, 2.0)


@pytest.mark.parametrize("values", [
    {"mode_final": 0.9, "freq1_final": 0.0, "freq0_final": 0.0},
    {"mode_final": math.nan, "freq1_final": 0.0, "freq0_final": 0.0},
    {"freq1_final": 0.0, "freq0_final": 0.0},
    {"mode_final": 0.0, "freq1_final": 1.8, "freq0_final": 1.8},
])
def test_garbled_pins_fail(values):
    with pytest.raises(ValueError):
        picks.logic_pick(values, 1.8)


def test_unreadable_pin_fails():
    with pytest.raises(ValueError):
        picks.logic_pick(picks.figures(PRINTED, "startup", "ff_hot", 0.6), 1.98)


def test_rule_pick():
    assert picks.rule_pick(picks.figures(PRINTED, "steady", "tt", 0.6)) == (1, 0.5)
    with pytest.raises(ValueError):
        picks.rule_pick({"pick_mode": 2, "pick_frequency_mhz": 0.5})
    with pytest.raises(ValueError):
        picks.rule_pick({"pick_mode": 0})


def test_names():
    assert picks.name((1, 0.5)) == "High 0.5 MHz"
    assert picks.name((0, 2.0)) == "Normal 2 MHz"
