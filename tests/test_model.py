import pytest

from gamut import model


def test_normal_slow_switching_drop_matches_charge_balance():
    # (3 I1 + I2) / (16 f C) at 0.5 MHz, 100 pF, 10 uA and 5 uA: 35 uA / 800 uS = 43.75 mV
    drop1, drop2 = model.drops(0, 0.5e6, switch_ohm=0)
    assert drop1 == pytest.approx(43.75e-3, rel=1e-6)
    # (I1 + 3 I2) / (16 f C) = 25 uA / 800 uS = 31.25 mV
    assert drop2 == pytest.approx(31.25e-3, rel=1e-6)


def test_switch_resistance_adds_feed_and_charge_paths():
    # 2 R I1 + (I1 + I2)/4 * 3 R at 2 kOhm: 40 mV + 22.5 mV
    without = model.drops(0, 0.5e6, switch_ohm=0)[0]
    assert model.drops(0, 0.5e6, switch_ohm=2000)[0] - without == pytest.approx(62.5e-3, rel=1e-6)


def test_high_mode_gains_and_drop_order():
    vout1, vout2 = model.outputs(1, 0.6, 0.5e6, switch_ohm=0)
    assert vout1 == pytest.approx(1.2 - 10e-6 / (4 * 0.5e6 * 100e-12), rel=1e-6)
    assert vout2 == pytest.approx(0.6 - 5e-6 / (4 * 0.5e6 * 100e-12), rel=1e-6)


def test_drop_halves_when_frequency_doubles():
    slow = model.drops(0, 0.5e6, switch_ohm=0)[0]
    fast = model.drops(0, 1e6, switch_ohm=0)[0]
    assert fast == pytest.approx(slow / 2)
