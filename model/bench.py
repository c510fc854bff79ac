"""Model bench: block benches at the corner, the model built from them, and the transistors at the
model's pick for Vin 0.8 V.

Runs as a signoff command bench once for each corner. The parameters it measured are written to
parameters.toml in the run folder; `make model-corners` copies them to model/corners/.
"""

import sys
from pathlib import Path

from gamut import spice, steady

from . import blocks, calibration, converter, parameters

AGREEMENT_VIN = 0.8
# From the model's own precharge the rails settle within 4 us (time constants near 1.4 us), and one
# whole period of the slowest clock is averaged after that. The strobe never runs.
SETTLE_US = 4.0
WINDOW_US = (4.0, 6.0)
MEASURED = ["vin_avg_v", "vout1_avg_v", "vout2_avg_v", "vout1_pp_v", "pin", "pout1", "pout2", "pdig"]


def transistor_deck(setting, vin, operating, root, corner):
    """The core forced to one setting, precharged to the model's outputs, measured over one period."""
    divider1, divider0 = steady.DIVIDE[setting.step]
    draw = "draw_high" if setting.mode else "draw_normal"
    lines = [
        f"* gamut-rail model agreement point, {setting.name}, Vin {vin:g} V",
        f'.include "{corner.header}"',
        f'.include "{corner.netlist}"',
        f'.include "{root}/netlist/gamut_rail_core.spice"',
        f'.include "{root}/benches/lib/photovoltaic.spice"',
        f'.include "{root}/benches/lib/conditions.spice"',
        f".param mode_level={setting.mode} div1_level={divider1} div0_level={divider0}"
        f" fsw={setting.frequency_mhz * 1e6:g}",
        f".param vout1_start={operating.vout1:.4f} vout2_start={operating.vout2:.4f}",
        f".param idraw={{{draw}(vin, fsw)}}",
        f".param t_stop=10n t_from={WINDOW_US[0]}u t_to={WINDOW_US[1]}u",
        f'.include "{root}/benches/lib/drive.spice"',
        f'.include "{root}/benches/lib/steady_point.spice"',
        f'.include "{root}/benches/lib/steady_window.spice"',
        f".tran 2n {WINDOW_US[1]}u 0 {steady.MAX_STEP_NS}n",
        ".end",
        "",
    ]
    return "\n".join(lines)


def transistors(setting, vin, operating, root, corner):
    values = spice.run(transistor_deck(setting, vin, operating, root, corner), corner.folder, "agreement",
                       MEASURED)
    if abs(values["vin_avg_v"] - vin) > steady.VIN_TOLERANCE:
        raise spice.SimulationError(f"Vin averaged {values['vin_avg_v']:.4f} V against {vin:g} V, so the run is void")
    return values


def report(name, value, digits=6):
    print(f"{name} = {value:.{digits}g}")


def main():
    root = Path.cwd()
    corner = blocks.Corner()
    measured, figures = blocks.measure(root, corner)
    text = parameters.dumps(measured, f"the model bench (python3 -m model.bench) at corner {corner.name}")
    (corner.folder / "parameters.toml").write_text(text)

    # block figures that rows and the datasheet read
    for name in ("trip_vout1_v", "trip_offset_mv", "decision_delay_ns", "filter_delay_us", "stopped_current_na"):
        report(name, figures["comparator"][name])
    report("noise_vout1_uv", figures["noise"]["noise_vout1_uv"])
    report("divider_ohm", measured.divider_ohm)
    report("flying_pf", 1e12 * sum(measured.flying_f) / 4)
    report("bottom_plate_pf", 1e12 * sum(measured.bottom_f) / 4)
    report("top_plate_pf", 1e12 * sum(measured.top_f) / 4)

    # the model at Vin 0.8 V
    picked, asked = calibration.pick(measured, AGREEMENT_VIN)
    operating = converter.operate(measured, picked.mode, picked.step, AGREEMENT_VIN, impedances=True)
    print(f"* model pick at Vin {AGREEMENT_VIN:g} V: {picked.name}, after "
          + ", ".join(f"{setting.name} {asked[setting].vout1:.4f} V" for setting in asked))
    report("pick_mode", picked.mode)
    report("pick_frequency_mhz", picked.frequency_mhz)
    report("vout1_v", operating.vout1)
    report("vout2_v", operating.vout2)
    report("ripple_mv", 1e3 * operating.ripple1)
    report("efficiency_pct", 100 * operating.efficiency)
    report("input_uw", 1e6 * operating.input_w)
    report("digital_uw", 1e6 * operating.digital_w)
    for loss, value in operating.losses.items():
        report("loss_" + loss.replace(" ", "_") + "_uw", 1e6 * value)
    for limit, (first, second) in operating.impedance.items():
        key = limit.replace(" ", "_")
        report(f"impedance1_{key}_ohm", first)
        report(f"impedance2_{key}_ohm", second)
    report("time_constant_us", 1e6 * operating.time_constant)
    report("margin_sigma", calibration.margin_sigma(measured, operating.vout1))

    # the calibration rule at every 10 mV
    steps = calibration.sweep(measured)
    for step in steps:
        low1, high1 = step.operating.extremes1
        low2, high2 = step.operating.extremes2
        print(f"* sweep Vin {step.vin:.2f} V: {step.setting.name}, Vout1 {low1:.3f} to {high1:.3f} V, "
              f"Vout2 {low2:.3f} to {high2:.3f} V{'' if step.inside else ', outside its window'}")
    report("window_misses", sum(not step.inside for step in steps))
    report("sweep_steps", len(steps))

    # transistors at the model's pick
    values = transistors(picked, AGREEMENT_VIN, operating, root, corner)
    report("transistor_vin_v", values["vin_avg_v"])
    report("transistor_vout1_v", values["vout1_avg_v"])
    report("transistor_vout2_v", values["vout2_avg_v"])
    report("vout1_difference_mv", 1e3 * (operating.vout1 - values["vout1_avg_v"]))
    report("vout1_error_mv", 1e3 * abs(operating.vout1 - values["vout1_avg_v"]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, parameters.ParameterError, KeyError, ValueError) as error:
        sys.exit(f"model bench failed: {error}")
