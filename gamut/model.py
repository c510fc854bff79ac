"""Behavioural model of the converter: ideal gains less the slow- and fast-switching drops."""

FLYING = 100e-12
LOAD1 = 10e-6
LOAD2 = 5e-6
SWITCH_OHM = 1500.0
GAINS = {0: (1.5, 0.5), 1: (2.0, 1.0)}
TRIP_V = 0.6 * 7 / 4  # the comparator's trip on Vout1: the 0.6 V reference over the divider's 4/7 tap


def drops(mode, frequency, load1=LOAD1, load2=LOAD2, flying=FLYING, switch_ohm=SWITCH_OHM):
    """Average drops of Vout1 and Vout2 from their ideal values, with stiff outputs.

    Normal: charge balance of the four roles gives (3 I1 + I2) / (16 f C) and (I1 + 3 I2) / (16 f C),
    the feed path adds 2 R I, and the series charge path (tin, ser, bgnd) adds (I1 + I2) / 4 times 3 R.
    High: each capacitor is recharged straight from Vin, so only its own output's charge I / (4 f C) is lost,
    and the charge path has two switches.
    """
    period_charge = 1 / (16 * frequency * flying)
    if mode == 0:
        slow1 = (3 * load1 + load2) * period_charge
        slow2 = (load1 + 3 * load2) * period_charge
        charge_path = (load1 + load2) / 4 * 3 * switch_ohm
    else:
        slow1 = 4 * load1 * period_charge
        slow2 = 4 * load2 * period_charge
        charge_path = (load1 + load2) / 2 * 2 * switch_ohm
    return slow1 + 2 * switch_ohm * load1 + charge_path, slow2 + 2 * switch_ohm * load2 + charge_path


def outputs(mode, vin, frequency, **parts):
    gain1, gain2 = GAINS[mode]
    drop1, drop2 = drops(mode, frequency, **parts)
    return gain1 * vin - drop1, gain2 * vin - drop2


def precharge(mode, vin, frequency):
    """Starting rail voltages for a steady run, so that it settles within a few microseconds."""
    return outputs(mode, vin, frequency)
