#!/usr/bin/env python3
"""Logic bench: the cocotb cases around the model, then the Icarus reset test."""

import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
RTL = ROOT / "rtl" / "calibration.sv"
TESTS = ("vin_sweep", "stale_above", "slow_rise", "timeouts", "run_lengths", "force_override")
LEVELS = ("0", "1", "x")
POINTS = ("reset_applied", "clock_edges")
SEED = 1


class CannotRun(Exception):
    pass


def folder():
    base = ROOT / "build" / "logic" / "run"
    if os.environ.get("SIGNOFF_DIR"):
        base = Path(os.environ["SIGNOFF_DIR"])
    base.mkdir(parents=True, exist_ok=True)
    return base.resolve()


def tools():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise CannotRun(f"{tool} is not on PATH")
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise CannotRun(f"cocotb cannot be imported ({error}), install it with python3 -m pip install cocotb")
    return get_runner


def cocotb_cases(out, get_runner):
    for path in (HERE, ROOT):
        if str(path) not in sys.path:
            sys.path.insert(0, str(path))
    cases_file = out / "cases.jsonl"
    results_file = out / "results.xml"
    for stale in (cases_file, results_file):
        stale.unlink(missing_ok=True)

    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL], hdl_toplevel="calibration", build_dir=out / "icarus",
                     timescale=("1ns", "1ps"), always=True, log_file=out / "build.log")
    except (Exception, SystemExit) as error:
        raise CannotRun(f"Icarus did not build {RTL.name} ({error}), see {out / 'build.log'}")

    # The runner exits when the simulator does, so the results are read whatever it returns
    try:
        runner.test(test_module="calibration_bench", hdl_toplevel="calibration", build_dir=out / "icarus",
                    test_dir=out / "cocotb", results_xml=str(results_file), seed=SEED,
                    extra_env={"LOGIC_CASES": str(cases_file)}, log_file=out / "cocotb.log")
    except (Exception, SystemExit):
        pass

    try:
        tree = ElementTree.parse(results_file)
    except (OSError, ElementTree.ParseError) as error:
        raise CannotRun(f"no cocotb results in {results_file} ({error}), see {out / 'cocotb.log'}")
    ran = {}
    for testcase in tree.iter("testcase"):
        failed = testcase.find("failure") is not None or testcase.find("error") is not None
        ran[testcase.get("name")] = failed
    if missing := [test for test in TESTS if test not in ran]:
        raise CannotRun(f"cocotb results lack {', '.join(missing)}, see {out / 'cocotb.log'}")

    records = []
    if cases_file.exists():
        records = [json.loads(line) for line in cases_file.read_text().splitlines() if line.strip()]
    finished = {record["test"] for record in records if record.get("finished")}
    cases = [record for record in records if "case" in record]
    failed = [f"{record['case']}: {'; '.join(record['problems'])}" for record in cases if not record["passed"]]
    for test in TESTS:
        if test not in finished:
            cases.append({"case": test})
            failed.append(f"{test} stopped before its last case, see {out / 'cocotb.log'}")
    return len(cases), failed, sweep_summary(cases)


def sweep_summary(cases):
    lines = []
    for corner in dict.fromkeys(case["corner"] for case in cases if "corner" in case):
        points = [case for case in cases if case.get("corner") == corner]
        spans = []
        for case in points:
            if spans and spans[-1][0] == case["setting"]:
                spans[-1][2] = case["vin"]
            else:
                spans.append([case["setting"], case["vin"], case["vin"]])
        ranges = ", ".join(f"{setting} from {low:.2f} to {high:.2f} V" for setting, low, high in spans)
        edges = [case["done_edge"] for case in points if case["done_edge"] is not None]
        latest = f"done by E{max(edges)}" if edges else "done never rose"
        lines.append(f"sweep {corner}: {ranges}, {latest}")
    return lines


def reset_test(out):
    build = out / "reset"
    build.mkdir(exist_ok=True)
    image = build / "reset.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-o", str(image), "-s", "calibration_reset_tb",
                               str(RTL), str(HERE / "reset_tb.sv")], capture_output=True, text=True)
    (build / "build.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0 or not image.exists():
        raise CannotRun(f"Icarus did not build the reset test, see {build / 'build.log'}")

    results = {}
    pattern = re.compile(r"^reset level (\S+) point (\S+) inputs (\S+) unknown (\d+) literal (\d+) "
                         r"follows (\S+) outputs (\S+)$")
    for level in LEVELS:
        run = subprocess.run(["vvp", "-n", str(image), f"+level={level}"], capture_output=True, text=True,
                             cwd=build)
        (build / f"level_{level}.log").write_text(run.stdout + run.stderr)
        if "ERROR" in run.stdout + run.stderr:
            raise CannotRun(f"vvp reported an error in the reset test, see {build / f'level_{level}.log'}")
        for line in run.stdout.splitlines():
            match = pattern.match(line.strip())
            if match and match[1] == level:
                if match[3] != "0" + level * 5:
                    raise CannotRun(f"the reset test held rst_n and the inputs at {match[3]}, not at {level}")
                results[(match[1], match[2])] = (int(match[4]), int(match[5]), match[6], match[7])
    if missing := [f"{level}/{point}" for level in LEVELS for point in POINTS if (level, point) not in results]:
        raise CannotRun(f"the reset test printed no result for {', '.join(missing)}, see {build}")
    return results


def main():
    try:
        get_runner = tools()
        out = folder()
        cases, failed, summary = cocotb_cases(out, get_runner)
        reset = reset_test(out)
    except CannotRun as reason:
        print(f"logic bench cannot run: {reason}")
        return 2

    for line in summary:
        print(f"* {line}")
    for line in failed:
        print(f"* failed {line}")
    for (level, point), (unknown, literal, follows, outputs) in reset.items():
        print(f"* reset, inputs at {level}, {point}: mode freq done sense_enable logic_clock_enable read "
              f"{outputs}, {literal} X or Z, following an X input {follows}, {unknown} unknown")
    print(f"failures = {len(failed)}")
    print(f"cases = {cases}")
    print(f"reset_unknowns = {sum(result[0] for result in reset.values())}")
    print(f"reset_cases = {len(reset)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
