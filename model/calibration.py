"""The comparator's decisions and the calibration rule, applied to the model."""

from dataclasses import dataclass

import numpy as np

from gamut import rule

from . import converter

WINDOW1 = (0.95, 1.60)
WINDOW2 = (0.25, 0.80)


def above(parameters, vout1):
    """The comparator's decision on a settled Vout1. Its filter averages the ripple away."""
    return vout1 > parameters.trip_v


def margin_sigma(parameters, vout1):
    """Distance of Vout1 from the trip point in units of the comparator's noise."""
    return (vout1 - parameters.trip_v) / parameters.noise_v


def pick(parameters, vin):
    """The setting that the rule ends on at one Vin, and every setting's operating point it asked."""
    asked = {}

    def held(setting):
        asked[setting] = converter.operate(parameters, setting.mode, setting.step, vin)
        return above(parameters, asked[setting].vout1)

    picked, _ = rule.walk(held)
    return picked, asked


def vin_steps(start=0.60, stop=1.00, step=0.01):
    return [round(value, 3) for value in np.arange(start, stop + step / 2, step)]


@dataclass
class Step:
    vin: float
    setting: rule.Setting
    operating: converter.Operating

    @property
    def inside(self):
        low1, high1 = self.operating.extremes1
        low2, high2 = self.operating.extremes2
        return WINDOW1[0] <= low1 and high1 <= WINDOW1[1] and WINDOW2[0] <= low2 and high2 <= WINDOW2[1]


def sweep(parameters, vins=None):
    """The calibrated setting and its outputs at every Vin step."""
    steps = []
    for vin in vins or vin_steps():
        setting, asked = pick(parameters, vin)
        steps.append(Step(vin, setting, asked[setting]))
    return steps
