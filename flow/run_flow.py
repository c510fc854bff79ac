"""OpenROAD flow of the calibration logic on sky130hd, printing its figures for signoff."""

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RUN = ROOT / "build" / "flow" / "run"
DESIGN = RUN / "design"
SOURCES = [ROOT / "flow" / "config.mk", ROOT / "flow" / "calibration.sdc", ROOT / "flow" / "conb_padding.tcl",
           ROOT / "rtl" / "calibration.sv"]
CORES = "2"

LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
    "typical": "sky130_fd_sc_hd__tt_025C_1v80.lib",
}


def fail(reason):
    print(f"run_flow: {reason}", file=sys.stderr)
    sys.exit(1)


def run(command, log, env):
    with open(log, "w") as out:
        try:
            result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env, cwd=RUN)
        except OSError as error:
            fail(f"cannot start {command[0]} ({error.strerror})")
    if result.returncode != 0:
        fail(f"{command[0]} exited with {result.returncode}, see {log.relative_to(ROOT)}")


def read_figures(log):
    figures = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"figure (\w+) (\S+)", line.strip())
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                fail(f"{match[1]} in {log.relative_to(ROOT)} is not a number ({match[2]})")
    return figures


def report(kind, corner, odb, env):
    log = RUN / f"report_{corner}.log"
    corner_env = dict(env, REPORT_KIND=kind, REPORT_ODB=str(odb), REPORT_SDC=str(DESIGN / "calibration.sdc"),
                      REPORT_LIB=str(Path(env["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib" / LIBERTY[corner]),
                      PLATFORM_DIR=str(Path(env["FLOW_HOME"]) / "platforms" / "sky130hd"))
    run(["openroad", "-no_init", "-exit", "-threads", CORES, str(ROOT / "flow" / "report.tcl")], log, corner_env)
    return read_figures(log), log


def need(figures, name, log):
    value = figures.get(name)
    # OpenSTA gives a huge slack where nothing is constrained
    if value is None or abs(value) > 1e20:
        fail(f"no {name} in {log.relative_to(ROOT)}")
    return value


def main():
    env = dict(os.environ)
    env.setdefault("FLOW_HOME", "/opt/orfs/flow")
    env.setdefault("PDK_ROOT", "/opt/pdk")
    env["NUM_CORES"] = CORES
    env["HOME"] = str(RUN / "home")

    # Run-time copy
    shutil.rmtree(RUN, ignore_errors=True)
    DESIGN.mkdir(parents=True)
    (RUN / "home").mkdir()
    for source in SOURCES:
        shutil.copy(source, DESIGN)

    # Synthesis to detailed routing
    run(["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={RUN}", "route"],
        RUN / "flow.log", env)
    results = RUN / "results" / "sky130hd" / "calibration" / "base"
    odb = results / "5_route.odb"
    if not odb.exists():
        fail(f"the flow left no {odb.relative_to(ROOT)}")

    route_metrics = RUN / "logs" / "sky130hd" / "calibration" / "base" / "5_2_route.json"
    try:
        violations = int(json.loads(route_metrics.read_text())["detailedroute__route__drc_errors"])
    except (OSError, ValueError, KeyError, TypeError):
        fail(f"no DRC count in {route_metrics.relative_to(ROOT)}")

    slow, slow_log = report("timing", "slow", odb, env)
    fast, fast_log = report("timing", "fast", odb, env)
    typical, typical_log = report("power", "typical", odb, env)

    figures = {
        "slack_slow_ns": min(need(slow, "setup_slack_ns", slow_log), need(slow, "hold_slack_ns", slow_log)),
        "slack_fast_ns": min(need(fast, "setup_slack_ns", fast_log), need(fast, "hold_slack_ns", fast_log)),
        "setup_slack_slow_ns": slow["setup_slack_ns"],
        "hold_slack_slow_ns": slow["hold_slack_ns"],
        "setup_slack_fast_ns": fast["setup_slack_ns"],
        "hold_slack_fast_ns": fast["hold_slack_ns"],
        "route_violations": violations,
        "power_2mhz_uw": need(typical, "power_uw", typical_log),
        "leakage_nw": need(typical, "leakage_nw", typical_log),
        "cell_count": int(need(typical, "cell_count", typical_log)),
        "core_area_um2": need(typical, "core_area_um2", typical_log),
    }
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
