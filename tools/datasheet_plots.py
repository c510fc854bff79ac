#!/usr/bin/env python3
"""Draws the datasheet's curves into doc/datasheet/: the outputs and efficiency against Vin (model and
transistors), and the start-up waveform. The PNGs are generated files; rerun this to renew them."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import calibration, parameters  # noqa: E402

CORNERS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$", re.M)


def steady_points(run):
    """Average outputs and efficiency of the steady bench at each corner and Vin, from its logs."""
    points = {}
    for log in sorted(Path(run).glob("steady/*_vin_*/command.log")):
        corner, vin = log.parent.name.rsplit("_vin_", 1)
        values = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
        needed = ("vout1_avg_v", "vout2_avg_v", "efficiency_pct")
        if any(name not in values for name in needed):
            sys.exit(f"{log} lacks one of {', '.join(needed)}")
        points.setdefault(corner, []).append((float(vin), *(values[name] for name in needed)))
    if sorted(points) != sorted(CORNERS):
        sys.exit(f"steady runs found for {sorted(points)}, not {sorted(CORNERS)}")
    return points


def outputs_plot(run, out):
    points = steady_points(run)
    figure, axes = plt.subplots(3, 1, figsize=(6.4, 7.2), sharex=True)
    for corner, colour in CORNERS.items():
        measured = parameters.load(ROOT / "model" / "corners" / f"{corner}.toml")
        steps = calibration.sweep(measured)
        vins = [step.vin for step in steps]
        axes[0].plot(vins, [step.operating.vout1 for step in steps], color=colour, label=f"model, {corner}")
        axes[1].plot(vins, [step.operating.vout2 for step in steps], color=colour)
        axes[2].plot(vins, [100 * step.operating.efficiency for step in steps], color=colour)
        data = np.array(sorted(points[corner]))
        axes[0].plot(data[:, 0], data[:, 1], "o", color=colour, label=f"transistors, {corner}")
        axes[1].plot(data[:, 0], data[:, 2], "o", color=colour)
        axes[2].plot(data[:, 0], data[:, 3], "o", color=colour)
    for axis, window in ((axes[0], calibration.WINDOW1), (axes[1], calibration.WINDOW2)):
        axis.axhspan(*window, color="0.92", zorder=0)
    axes[2].axhline(50, color="0.5", linestyle="--", linewidth=1)
    axes[0].set_ylabel("Vout1 (V)")
    axes[1].set_ylabel("Vout2 (V)")
    axes[2].set_ylabel("efficiency (%)")
    axes[2].set_xlabel("Vin (V)")
    axes[0].legend(fontsize=7, ncol=2)
    axes[0].set_title("Calibrated setting, 10 uA and 5 uA loads (shaded: windows)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def startup_plot(waveform, out):
    text = Path(waveform).read_text().split("\n", 1)
    names = text[0].split()
    data = np.loadtxt(text[1].splitlines())
    columns = {name: data[:, k] for k, name in enumerate(names)}
    time = 1e6 * columns["time"]
    enabled = time[np.argmax(columns["v(enable_src)"] > 0.9)]
    figure, axis = plt.subplots(figsize=(6.4, 3.6))
    for name, label in (("v(vin)", "Vin"), ("v(vout1)", "Vout1"), ("v(vout2)", "Vout2")):
        axis.plot(time - enabled, columns[name], label=label)
    axis.plot(time - enabled, columns["v(done)"] / 1.8, ":", color="0.3", label="done (scaled)")
    axis.axhline(0.95, color="0.6", linestyle="--", linewidth=1)
    axis.set_xlabel("time after enable (us)")
    axis.set_ylabel("V")
    axis.set_xlim(left=0)
    axis.legend(fontsize=8)
    axis.set_title("Start-up at Vin 0.8 V, tt (whole circuit, extracted stage)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", required=True, help="a signoff spec folder holding steady/*/command.log")
    parser.add_argument("--startup", required=True, help="startup_waveform.txt from a startup run")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet"))
    options = parser.parse_args()
    out = Path(options.out)
    out.mkdir(parents=True, exist_ok=True)
    outputs_plot(options.run, out / "outputs_vs_vin.png")
    startup_plot(options.startup, out / "startup.png")


if __name__ == "__main__":
    main()
