"""Switch bench: on-resistance of every power-stage switch with its driver over its node range, and
the fast-switching output impedance that the model makes of those resistances.

Runs as a signoff command bench once for each corner.
"""

import sys
from pathlib import Path

import numpy as np

from gamut import spice

from . import blocks, converter

# each mode at the lowest Vin where the logic keeps it
POINTS = {"normal": (0, 0.8), "high": (1, 0.6)}


def main():
    corner = blocks.Corner()
    figures, log = blocks.run(Path.cwd(), "switch", corner, blocks.SWITCH_FIGURES)
    levels, ohms = blocks.switch_curves(log)
    for name in blocks.SWITCH_FIGURES:
        print(f"{name} = {figures[name]:.6g}")

    def resistance(kind, level):
        return float(np.interp(level, levels[kind], ohms[kind]))

    for name, (mode, vin) in POINTS.items():
        first, second = converter.fast_switching_impedance(resistance, mode, vin)
        print(f"fast_switching1_{name}_ohm = {first:.6g}")
        print(f"fast_switching2_{name}_ohm = {second:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"switch bench failed: {error}")
