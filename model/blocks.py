"""Block benches run at the caller's corner, and the parameters that the model reads from them."""

import math
import os
import re
from pathlib import Path

from gamut import spice

from . import parameters

INCLUDE = re.compile(r'^\s*\.include\s+"?([^"\s]+)"?\s*$', re.I)
POINT = re.compile(r"^switch_point\s+(\w+)\s+(\S+)\s+(\S+)\s*$", re.M)


class Corner:
    """The corner that signoff hands a command bench: model sections, netlist and conditions."""

    def __init__(self, environment=os.environ):
        self.name = environment["SIGNOFF_CORNER"]
        self.folder = Path(environment["SIGNOFF_DIR"])
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.vin = float(environment["SIGNOFF_VIN"])
        self.temperature = float(environment["SIGNOFF_TEMP"])


def deck(path, corner, options=()):
    """A bench deck made runnable outside signoff: its own includes made absolute, then any extra
    .option lines, then the corner's sections and netlist. Later .param and .option lines win, so
    the corner's parameters and the extra options replace the deck's own."""
    path = Path(path).resolve()
    lines = path.read_text().splitlines()
    body = [lines[0]]
    for line in lines[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match[1]):
            line = f'.include "{(path.parent / match[1]).resolve()}"'
        if line.strip().lower() != ".end":
            body.append(line)
    extra = [f".option {option}" for option in options]
    return "\n".join(body + extra + [f'.include "{corner.header}"', f'.include "{corner.netlist}"', ".end", ""])


def run(root, name, corner, wanted, options=()):
    """Run benches/NAME.sp at the corner; its wanted figures and its log."""
    figures = spice.run(deck(Path(root) / "benches" / f"{name}.sp", corner, options), corner.folder, name, wanted)
    return figures, (corner.folder / f"{name}.log").read_text()


def switch_curves(log):
    """On-resistance against node level for each switch kind, from the switch bench's point lines."""
    curves = {kind: {} for kind in parameters.SWITCHES}
    for kind, level, ohm in POINT.findall(log):
        if kind not in curves:
            raise spice.SimulationError(f"the switch bench printed an unknown switch kind {kind}")
        value = float(ohm)
        if not math.isfinite(value) or value <= 0:
            raise spice.SimulationError(f"switch {kind} at {level} V read {ohm} Ohm")
        curves[kind][float(level)] = value
    if empty := [kind for kind, points in curves.items() if not points]:
        raise spice.SimulationError(f"the switch bench printed no points for {', '.join(empty)}")
    levels = {kind: sorted(points) for kind, points in curves.items()}
    return levels, {kind: [curves[kind][level] for level in levels[kind]] for kind in curves}


SWITCH_FIGURES = ["tin_worst_ohm", "bin_worst_ohm", "tout1_worst_ohm", "tout2_worst_ohm", "ser_worst_ohm",
                  "bgnd_worst_ohm", "worst_ohm", "stress_v", "logic_v", "boost_off_ns", "plain_off_ns",
                  "plain_on_ns"]
PLATE_FIGURES = ([f"{name}_{k}" for k in range(4) for name in ("flying_f", "top_f", "bottom_f")]
                 + ["output1_f", "output2_f", "divider_ohm", "divider_tap_v"])
SUPPLY_FIGURES = [f"{name}_{k}" for k in range(3) for name in ("clock_w", "driver_w", "bootstrap_w")]
# The model reads the switch curves at reltol 1e-3, where the switch bench's rows use 1e-4. That runs
# 2.4 times faster and moved the on-resistance by at most 2% at tt (doc/simulation.md); the oxide
# stress that the same deck prints is not used from this run.
SWITCH_OPTIONS = ("reltol=1e-3",)
COMPARATOR_FIGURES = ["divider_ratio", "trip_vout1_v", "trip_offset_mv", "filter_delay_us", "decision_delay_ns",
                      "energy_per_decision_fj", "power_2mhz_uw", "clear_after_stop_us", "stopped_current_na"]
NOISE_FIGURES = ["noise_vout1_uv"]


def drive_fit(supply, name):
    """Static power and energy per cycle of the driver, P = P0 + E f, through the Normal runs at 2 and
    0.5 MHz; High shares P0. Leakage at ff and 70 C makes P0 worth keeping (about 2 uW there)."""
    energy = (supply[f"{name}_0"] - supply[f"{name}_2"]) / (2e6 - 0.5e6)
    static = supply[f"{name}_2"] - energy * 0.5e6
    return static, energy, (supply[f"{name}_1"] - static) / 2e6


def clock_steps(supply):
    """Clock generator power at 2, 1 and 0.5 MHz. Its input stage runs at 8 MHz whatever the step and
    the rest scales with f, so 1 MHz lies on the line through the other two (within 0.2% at tt)."""
    fast, slow = supply["clock_w_0"], supply["clock_w_2"]
    return [fast, slow + (fast - slow) / 3, slow]


def measure(root, corner):
    """Every block bench at the corner. Returns the parameters and each bench's figures."""
    switch, switch_log = run(root, "switch", corner, SWITCH_FIGURES, SWITCH_OPTIONS)
    levels, ohms = switch_curves(switch_log)
    plates, _ = run(root, "plates", corner, PLATE_FIGURES)
    supply, _ = run(root, "supply", corner, SUPPLY_FIGURES)
    comparator, _ = run(root, "comparator", corner, COMPARATOR_FIGURES)
    noise, _ = run(root, "comparator_noise", corner, NOISE_FIGURES)

    # supply runs: 0 Normal 2 MHz, 1 High 2 MHz, 2 Normal 0.5 MHz
    vdd_static, vdd_normal, vdd_high = drive_fit(supply, "driver_w")
    vin_static, vin_normal, vin_high = drive_fit(supply, "bootstrap_w")
    data = {
        "corner": corner.name,
        "vdd": corner.vdd,
        "temperature_c": corner.temperature,
        "flying_f": [plates[f"flying_f_{k}"] for k in range(4)],
        "top_f": [plates[f"top_f_{k}"] for k in range(4)],
        "bottom_f": [plates[f"bottom_f_{k}"] for k in range(4)],
        "output1_f": plates["output1_f"],
        "output2_f": plates["output2_f"],
        "divider_ohm": plates["divider_ohm"],
        "switch_levels_v": levels,
        "switch_ohm": ohms,
        "clock_w": clock_steps(supply),
        "drive_vdd_j": [vdd_normal, vdd_high],
        "drive_vin_j": [vin_normal, vin_high],
        "drive_static_w": [vdd_static, vin_static],
        "trip_v": comparator["trip_vout1_v"],
        "decision_delay_s": comparator["decision_delay_ns"] * 1e-9,
        "decision_j": comparator["energy_per_decision_fj"] * 1e-15,
        "comparator_stopped_w": comparator["stopped_current_na"] * 1e-9 * corner.vdd,
        "noise_v": noise["noise_vout1_uv"] * 1e-6,
    }
    figures = {"switch": switch, "plates": plates, "supply": supply, "comparator": comparator, "noise": noise}
    return parameters.from_dict(data), figures
