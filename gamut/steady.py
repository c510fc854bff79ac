"""Steady bench: the calibration rule applied to forced steady states, then the pick measured.

Runs as a signoff command bench at one corner and one Vin. Every decision comes from the core's own
comparator, strobed at 2 MHz as the logic strobes it.

The rule's walk asks up to four settings, but the bench runs only those that the answers so far leave
open (rule.Monotonic: at one Vin and mode, a setting that holds implies that every faster one holds).
It runs the slowest step of the expected mode first, so that a Normal pick takes one run and a High
pick two. The CI run of 893b8df ran the whole walk at all nine points: Normal failed at 2 MHz at
Vin 0.6 V, and in the kept mode every step held down to 0.5 MHz, as that argument says.
"""

import os
import sys
from pathlib import Path

from . import model, picks, rule, spice

DECISIONS = [f"decision_{k}" for k in range(1, 9)]
MEASURED = ["vin_avg_v", "vout1_avg_v", "vout2_avg_v", "vout1_min_v", "vout1_max_v", "vout2_min_v", "vout2_max_v",
            "vout1_pp_v", "pin", "pout1", "pout2", "pdig"]
VIN_TOLERANCE = 0.025
DIVIDE = {0: (0, 0), 1: (0, 1), 2: (1, 0)}

# From the precharged state the rails settle within 4 us (Vin and Vout1 time constants estimated near 1 us,
# and doc/simulation.md compares 4 us with 6 us), and
# eight decisions at 2 MHz take 4 us more. A measured run goes on with the strobe stopped and averages one
# whole period of the slowest clock (2 us), starting 1.9 us after the strobe's last edge.
SETTLE_US = 4.0
STROBE_US = 0.5
STROBE_STOP_US = 8.1
DECIDED_US = 8.2
WINDOW_US = (10.0, 12.0)
# largest step, checked against finer runs in doc/simulation.md
MAX_STEP_NS = 20


def deck(setting, vin, root, header, netlist, measured, decisions=len(DECISIONS)):
    """One steady run. A decision run ends 0.1 us after the strobe stops, which is after its last
    decision; a measured run takes all eight and goes on to the window."""
    start1, start2 = model.precharge(setting.mode, vin, setting.frequency_mhz * 1e6)
    draw = "draw_high" if setting.mode else "draw_normal"
    div1, div0 = DIVIDE[setting.step]
    if measured and decisions != len(DECISIONS):
        raise ValueError("a measured run takes every decision")
    strobe_stop_us = SETTLE_US + decisions * STROBE_US + 0.1
    stop_us = WINDOW_US[1] if measured else strobe_stop_us + 0.1
    lines = [
        f"* gamut-rail steady point, {setting.name}, Vin {vin:g} V",
        f'.include "{header}"',
        f'.include "{netlist}"',
        f'.include "{root}/netlist/gamut_rail_core.spice"',
        f'.include "{root}/benches/lib/photovoltaic.spice"',
        f'.include "{root}/benches/lib/conditions.spice"',
        f".param mode_level={setting.mode} div1_level={div1} div0_level={div0} fsw={setting.frequency_mhz * 1e6:g}",
        f".param vout1_start={start1:.4f} vout2_start={start2:.4f}",
        f".param idraw={{{draw}(vin, fsw)}}",
        f".param t_settle={SETTLE_US}u t_stop={strobe_stop_us:g}u t_from={WINDOW_US[0]}u t_to={WINDOW_US[1]}u",
        f'.include "{root}/benches/lib/drive.spice"',
        f'.include "{root}/benches/lib/steady_point.spice"',
        "* the latch holds each decision until the strobe falls",
    ]
    lines += [f".meas tran {name} find v(above) when v(xcore.strobe)='vdd/2' fall={k} td=t_settle"
              for k, name in enumerate(DECISIONS[:decisions], start=1)]
    lines.append(".meas tran vin_decided_v avg v(vin) from=t_settle to=t_stop")
    if measured:
        lines.append(f'.include "{root}/benches/lib/steady_window.spice"')
    lines += [f".tran 2n {stop_us:g}u 0 {MAX_STEP_NS}n", ".end", ""]
    return "\n".join(lines)


def efficiency_pct(values):
    supplied = values["pin"] + values["pdig"]
    if supplied <= 0:
        raise spice.SimulationError(f"the run took no power ({supplied} W), so its efficiency means nothing")
    return 100 * (values["pout1"] + values["pout2"]) / supplied


def expected(vin):
    """The setting run first: the slowest step of the mode that the model expects the logic to keep,
    Normal when the model's Vout1 at 2 MHz clears the comparator's trip. A wrong guess only costs runs."""
    vout1, _ = model.outputs(0, vin, rule.FREQUENCIES_MHZ[0] * 1e6)
    return rule.Setting(0 if vout1 >= model.TRIP_V else 1, len(rule.FREQUENCIES_MHZ) - 1)


def measured_last(setting):
    """Whether a setting is run to the measuring window at once: 0.5 MHz is the last step, so a held
    0.5 MHz is the pick."""
    return setting.step == 2


def main():
    root = Path.cwd()
    folder = Path(os.environ["SIGNOFF_DIR"])
    vin = float(os.environ["SIGNOFF_VIN"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    results = {}

    def simulate(setting, measured, decisions=len(DECISIONS)):
        name = f"mode{setting.mode}_step{setting.step}" + ("_measured" if measured else "")
        if decisions < len(DECISIONS):
            name += "_first"
        wanted = DECISIONS[:decisions] + ["vin_decided_v"] + (MEASURED if measured else [])
        values = spice.run(deck(setting, vin, root, header, netlist, measured, decisions), folder, name, wanted)
        for figure in ("vin_decided_v", "vin_avg_v"):
            if figure in values and abs(values[figure] - vin) > VIN_TOLERANCE:
                raise spice.SimulationError(
                    f"{setting.name}: Vin averaged {values[figure]:.4f} V against {vin:g} V, so the run is void")
        return values

    def held(setting):
        measured = measured_last(setting)

        # Eight decisions hold only if all eight are above, so a first decision below settles a
        # decision run in half its time.
        if not measured:
            values = simulate(setting, measured, decisions=1)
            if picks.level(values[DECISIONS[0]], vdd) == 0:
                print(f"* {setting.name}: first decision below, Vin {values['vin_decided_v']:.4f} V")
                return False

        values = simulate(setting, measured)
        decisions = [picks.level(values[name], vdd) for name in DECISIONS]
        results[setting] = values
        print(f"* {setting.name}: decisions {''.join(map(str, decisions))}, Vin {values['vin_decided_v']:.4f} V")
        return rule.holds(decisions)

    picked, runs = rule.probed_walk(held, expected(vin))
    # High 2 MHz is picked when it fails, and then only its first decision may have been run
    values = results.get(picked, {})
    if "vout1_avg_v" not in values:
        values = simulate(picked, measured=True)
    print(f"* picked {picked.name} after running {', '.join(setting.name for setting in runs)}")
    print(f"pick_mode = {picked.mode}")
    print(f"pick_frequency_mhz = {picked.frequency_mhz:g}")
    print(f"settings_run = {len(runs)}")
    for name in MEASURED[:7]:
        print(f"{name} = {values[name]:.6g}")
    print(f"ripple_mv = {1000 * values['vout1_pp_v']:.4g}")
    print(f"pdig_uw = {1e6 * values['pdig']:.4g}")
    print(f"efficiency_pct = {efficiency_pct(values):.4g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, KeyError, ValueError) as error:
        sys.exit(f"steady bench failed: {error}")
