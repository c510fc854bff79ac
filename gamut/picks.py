"""Reading the logic's pick from the startup bench and the rule's pick from the steady bench."""

import math
import re

FREQUENCY_MHZ = {(0, 0): 2.0, (0, 1): 1.0, (1, 0): 0.5}
MODE_NAMES = ("Normal", "High")


def figures(text, bench, corner, vin):
    """name=value pairs of the line that signoff sim prints for one run of the bench."""
    head = re.compile(rf"{re.escape(bench)} {re.escape(corner)} vin=([0-9.]+):")
    line = None
    for candidate in text.splitlines():
        match = head.match(candidate)
        if match and math.isclose(float(match.group(1)), vin):
            line = candidate
            break
    if line is None:
        raise ValueError(f"no figures were printed for {bench} {corner} vin={vin:g}")
    pairs = re.findall(r"(\w+)=(\S+?)(?:,|$)", line.split(":", 1)[1].strip())
    values = {}
    for name, value in pairs:
        try:
            values[name] = float(value)
        except ValueError:
            values[name] = math.nan
    return values


def level(volts, vdd):
    """A pin read as a logic level. Anything within 20% of vdd/2, or missing, is no level at all."""
    if not math.isfinite(volts) or abs(volts - vdd / 2) < 0.2 * vdd:
        raise ValueError(f"{volts} V is no logic level at a {vdd} V supply")
    return int(volts > vdd / 2)


def logic_pick(values, vdd):
    """(mode, MHz) from the startup bench's final mode and freq pins."""
    mode, high, low = (level(values.get(name, math.nan), vdd) for name in ("mode_final", "freq1_final", "freq0_final"))
    if (high, low) not in FREQUENCY_MHZ:
        raise ValueError(f"freq = {high}{low} is no frequency")
    return mode, FREQUENCY_MHZ[(high, low)]


def rule_pick(values):
    """(mode, MHz) from the steady bench's printed pick."""
    mode, frequency = values.get("pick_mode", math.nan), values.get("pick_frequency_mhz", math.nan)
    if mode not in (0, 1) or frequency not in FREQUENCY_MHZ.values():
        raise ValueError(f"the steady bench printed no valid pick ({mode}, {frequency})")
    return int(mode), frequency


def name(pick):
    return f"{MODE_NAMES[pick[0]]} {pick[1]:g} MHz"
