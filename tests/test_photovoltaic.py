import subprocess
from pathlib import Path

import pytest

from gamut import photovoltaic

ROOT = Path(__file__).resolve().parents[1]


def test_photocurrent_matches_hand_solution():
    # 27 C (300.15 K): vt = 25.865 mV, n vt = 38.797 mV
    # vj = 0.8/4 + 20 uA * 100 Ohm = 0.202 V, exp(0.202/0.038797) = 182.46
    # iph = 20 uA + 1.36 uA * 181.46 + 0.202 V / 1 MOhm = 266.99 uA
    assert photovoltaic.photocurrent(0.8, 20e-6, 27) == pytest.approx(266.99e-6, rel=1e-3)


def test_photocurrent_rises_with_cold():
    # kT/q shrinks when cold, so the diode carries more at the same junction voltage
    assert photovoltaic.photocurrent(0.8, 20e-6, 0) > 1.5 * photovoltaic.photocurrent(0.8, 20e-6, 70)


def test_terminal_voltage_returns_target():
    for temp in (0, 27, 70):
        for target in (0.6, 0.8, 1.0):
            iph = photovoltaic.photocurrent(target, 25e-6, temp)
            assert photovoltaic.terminal_voltage(iph, 25e-6, temp) == pytest.approx(target, abs=1e-6)


def test_stack_is_stiff_enough_at_hot_low_light():
    # at least 40 uA in the diode at 0.6 V and 70 C keeps the stack under 4.5 kOhm
    assert photovoltaic.incremental_resistance(0.6, 17.5e-6, 70) < 4.7e3
    assert photovoltaic.incremental_resistance(0.6, 17.5e-6, 0) < photovoltaic.incremental_resistance(0.6, 17.5e-6, 70)


@pytest.mark.parametrize("target, draw", [(0.0, 1e-6), (-0.8, 1e-6), (0.8, -1e-6)])
def test_bad_operating_point_fails(target, draw):
    with pytest.raises(ValueError):
        photovoltaic.photocurrent(target, draw, 27)


@pytest.mark.parametrize("temp", [0, 70])
def test_bench_library_lands_on_target(tmp_path, temp):
    deck = f"""* photovoltaic stack alone
.include {ROOT}/benches/lib/photovoltaic.spice
.temp {temp}
xstack vin 0 pv_stack vtarget=0.6 idraw=20u
iload vin 0 20u
.control
op
print v(vin)
.endc
.end
"""
    (tmp_path / "stack.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "stack.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    line = next(line for line in done.stdout.splitlines() if line.strip().startswith("v(vin)"))
    assert float(line.split("=")[1]) == pytest.approx(0.6, abs=1e-3)
