"""Block-bench parameters of the model at one corner, read from and written to TOML."""

import math
import tomllib
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

SWITCHES = ("tin", "bin", "tout1", "tout2", "ser", "bgnd")


class ParameterError(ValueError):
    pass


@dataclass
class Parameters:
    corner: str
    vdd: float
    temperature_c: float

    # capacitance, F; plates per capacitor 0 to 3
    flying_f: list
    top_f: list
    bottom_f: list
    output1_f: float
    output2_f: float
    divider_ohm: float

    # on-resistance of each switch kind against the level of its floating node
    switch_levels_v: dict
    switch_ohm: dict

    # digital supply, W, with the strobe and the logic clock stopped; one entry per step (2, 1, 0.5 MHz)
    clock_w: list
    # gate drive per switching cycle, J, from vdd and from vin (bootstrap), per mode, and the driver's
    # static power from each, W
    drive_vdd_j: list
    drive_vin_j: list
    drive_static_w: list

    # comparator and divider, on Vout1
    trip_v: float
    decision_delay_s: float
    decision_j: float
    comparator_stopped_w: float
    noise_v: float

    def resistance(self, kind, level):
        """On-resistance at a level, linear between measured levels and held flat beyond them."""
        return float(np.interp(level, self.switch_levels_v[kind], self.switch_ohm[kind]))

    def worst_ohm(self):
        return max(max(self.switch_ohm[kind]) for kind in SWITCHES)


def _number(name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{name} is not a number: {value!r}")
    if not math.isfinite(value):
        raise ParameterError(f"{name} is not finite: {value!r}")
    return float(value)


def _positive(name, value):
    value = _number(name, value)
    if value <= 0:
        raise ParameterError(f"{name} must be above zero, not {value!r}")
    return value


def _list(name, value, length, check=_positive):
    if not isinstance(value, list) or len(value) != length:
        raise ParameterError(f"{name} needs {length} values, not {value!r}")
    return [check(f"{name}[{k}]", item) for k, item in enumerate(value)]


def from_dict(data):
    """Parameters from a mapping, refusing a missing, extra, garbled or non-physical entry."""
    names = {field.name for field in fields(Parameters)}
    if missing := sorted(names - data.keys()):
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    if extra := sorted(data.keys() - names):
        raise ParameterError(f"unknown parameters: {', '.join(extra)}")
    if not isinstance(data["corner"], str) or not data["corner"]:
        raise ParameterError(f"corner must be a name, not {data['corner']!r}")
    levels, ohms = data["switch_levels_v"], data["switch_ohm"]
    if not isinstance(levels, dict) or not isinstance(ohms, dict):
        raise ParameterError("switch_levels_v and switch_ohm are tables by switch kind")
    for table in (levels, ohms):
        if sorted(table) != sorted(SWITCHES):
            raise ParameterError(f"switch tables need exactly {', '.join(SWITCHES)}, not {sorted(table)}")
    switch_levels, switch_ohm = {}, {}
    for kind in SWITCHES:
        count = len(levels[kind]) if isinstance(levels[kind], list) else 0
        if count < 1:
            raise ParameterError(f"switch {kind} has no measured levels")
        switch_levels[kind] = _list(f"switch_levels_v.{kind}", levels[kind], count, _number)
        switch_ohm[kind] = _list(f"switch_ohm.{kind}", ohms[kind], count)
        if any(b <= a for a, b in zip(switch_levels[kind], switch_levels[kind][1:])):
            raise ParameterError(f"switch {kind} levels must rise: {switch_levels[kind]}")
    return Parameters(
        corner=data["corner"],
        vdd=_positive("vdd", data["vdd"]),
        temperature_c=_number("temperature_c", data["temperature_c"]),
        flying_f=_list("flying_f", data["flying_f"], 4),
        top_f=_list("top_f", data["top_f"], 4),
        bottom_f=_list("bottom_f", data["bottom_f"], 4),
        output1_f=_positive("output1_f", data["output1_f"]),
        output2_f=_positive("output2_f", data["output2_f"]),
        divider_ohm=_positive("divider_ohm", data["divider_ohm"]),
        switch_levels_v=switch_levels,
        switch_ohm=switch_ohm,
        clock_w=_list("clock_w", data["clock_w"], 3),
        drive_vdd_j=_list("drive_vdd_j", data["drive_vdd_j"], 2),
        drive_vin_j=_list("drive_vin_j", data["drive_vin_j"], 2, _number),
        drive_static_w=_list("drive_static_w", data["drive_static_w"], 2, _number),
        trip_v=_positive("trip_v", data["trip_v"]),
        decision_delay_s=_positive("decision_delay_s", data["decision_delay_s"]),
        decision_j=_positive("decision_j", data["decision_j"]),
        comparator_stopped_w=_number("comparator_stopped_w", data["comparator_stopped_w"]),
        noise_v=_positive("noise_v", data["noise_v"]),
    )


def load(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ParameterError(f"cannot read {path}: {error}") from None
    return from_dict(data)


def _value(value):
    if isinstance(value, str):
        return f'"{value}"'
    if isinstance(value, list):
        return "[" + ", ".join(_value(item) for item in value) + "]"
    return f"{value:.6g}"


def dumps(parameters, generator):
    """TOML text of the parameters, headed by the command that generated them."""
    lines = [f"# Generated by {generator}; not edited by hand."]
    tables = []
    for field in fields(Parameters):
        value = getattr(parameters, field.name)
        if isinstance(value, dict):
            tables.append((field.name, value))
        else:
            lines.append(f"{field.name} = {_value(value)}")
    for name, table in tables:
        lines += ["", f"[{name}]"] + [f"{kind} = {_value(table[kind])}" for kind in SWITCHES]
    return "\n".join(lines) + "\n"
