"""Photocurrent that holds the stack's terminal at its target, as the bench library computes it."""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
CELLS = 4
SATURATION = 1.36e-6
IDEALITY = 1.5
SERIES = 100.0
SHUNT = 1e6


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def photocurrent(vtarget, idraw, temp_c):
    """Photocurrent of each cell so that the stack gives idraw at vtarget."""
    if vtarget <= 0 or idraw < 0:
        raise ValueError("the stack needs a positive target and a draw of at least 0")
    junction = vtarget / CELLS + idraw * SERIES
    diode = SATURATION * (math.exp(junction / (IDEALITY * thermal_voltage(temp_c))) - 1)
    return idraw + diode + junction / SHUNT


def terminal_voltage(iph, idraw, temp_c):
    """Stack voltage for a photocurrent and a draw, by bisection on the cell's junction."""
    low, high = 0.0, 1.0
    for _ in range(200):
        junction = (low + high) / 2
        diode = SATURATION * (math.exp(junction / (IDEALITY * thermal_voltage(temp_c))) - 1)
        if iph - diode - junction / SHUNT > idraw:
            low = junction
        else:
            high = junction
    return CELLS * (junction - idraw * SERIES)


def incremental_resistance(vtarget, idraw, temp_c):
    """Small-signal resistance of the stack at its operating point."""
    junction = vtarget / CELLS + idraw * SERIES
    vt = IDEALITY * thermal_voltage(temp_c)
    diode = SATURATION * math.exp(junction / vt) / vt + 1 / SHUNT
    return CELLS * (1 / diode + SERIES)
