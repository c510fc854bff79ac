"""Self-checking cocotb cases for rtl/calibration.sv, with above decided by the model."""

import math

import cocotb
from cocotb.triggers import Timer

from gamut.rule import Setting
from harness import (CORNERS, EDGE_LIMIT, HALF_NS, HIGH_DONE_BOUND, HIGH_TIMEOUT, LATCH_CLEAR_NS,
                     NORMAL_DONE_BOUND, NORMAL_TIMEOUT, PERIOD_NS, RUN_LENGTH, Bench, Converter, Tally, first_edge,
                     level, shared_model)
from model import calibration

STATES = ("FIRST", "HUNT_NORMAL", "HUNT_HIGH", "SETTLE", "CHECK", "FINISHED")
HIGH_DONE_EDGE = NORMAL_TIMEOUT + HIGH_TIMEOUT
SLOW_CROSSING_S = 15e-6
SLOW_CYCLES = 20
BELOW_TRIP_V = 0.05


def name(mode, freq):
    return Setting(mode, freq).name if mode in (0, 1) and freq in (0, 1, 2) else f"mode {mode} freq {freq}"


def edge_of(trace, key, value):
    return first_edge(trace, lambda row: row[key] == value)


def final_problems(final, pick, source="the model picks"):
    problems = []
    if (final["mode"], final["freq"]) != pick:
        problems.append(f"ended on {name(final['mode'], final['freq'])}, {source} {name(*pick)}")
    if (final["done"], final["sense_enable"], final["logic_clock_enable"]) != (1, 0, 0):
        problems.append(f"done, sense_enable, logic_clock_enable read {final['done']}, "
                        f"{final['sense_enable']}, {final['logic_clock_enable']} after done")
    return problems


def done_problems(bench, bound):
    done_edge = edge_of(bench.trace, "done", 1)
    if done_edge is None:
        return [f"done did not rise within {EDGE_LIMIT} edges"]
    problems = []
    if done_edge > bound:
        problems.append(f"done on E{done_edge}, after the bound E{bound}")
    if bench.edge != done_edge:
        problems.append(f"clk ran on to E{bench.edge} after done on E{done_edge}")
    return problems


def calibrated_problems(bench, plant, final, pick):
    bound = NORMAL_DONE_BOUND if pick[0] == 0 else HIGH_DONE_BOUND
    problems = bench.sequence_problems() + done_problems(bench, bound) + final_problems(final, pick)
    if plant.invalid:
        problems.append(f"converter asked for settings it does not have: {plant.invalid[:3]}")
    return problems


# Vin sweep

@cocotb.test(timeout_time=60, timeout_unit="ms")
async def vin_sweep(dut):
    tally = Tally("vin_sweep")
    bench = Bench(dut)
    await bench.start()
    model = shared_model()
    for corner in CORNERS:
        for vin in calibration.vin_steps():
            pick = model.pick(corner, vin)
            plant = Converter(model, corner, vin)
            final = await bench.calibrate(plant)
            tally.case(f"sweep {corner} Vin {vin:.2f} V", calibrated_problems(bench, plant, final, pick),
                       corner=corner, vin=vin, setting=name(final["mode"], final["freq"]),
                       done_edge=edge_of(bench.trace, "done", 1))
    tally.finish()


# Stale comparator bit through reset

@cocotb.test(timeout_time=5, timeout_unit="ms")
async def stale_above(dut):
    tally = Tally("stale_above")
    bench = Bench(dut)
    await bench.start()
    model = shared_model()

    vin = 0.6
    pick = model.pick("tt", vin)
    plant = Converter(model, "tt", vin)
    await bench.restart(plant=plant, held=1)
    await bench.until_edge(1)
    await Timer(1, "ns")
    run_after_first = level(dut.run)
    await bench.until_done()
    await Timer(3 * LATCH_CLEAR_NS, "ns")
    problems = calibrated_problems(bench, plant, bench.outputs(), pick)
    if bench.trace[0]["sampled"] != 1:
        problems.append("the stale bit was not in place on E1")
    if run_after_first != 0:
        problems.append(f"run counter read {run_after_first} after E1, so the first decision counted")
    tally.case("stale above through reset, discharged outputs, Vin 0.60 V", problems)

    # With Vout1 still up, a counted first decision would end the run one edge early
    vin = 1.0
    pick = model.pick("tt", vin)
    charged = model.point("tt", 0, 0, vin).vout1
    plant = Converter(model, "tt", vin, start_v=charged)
    final = await bench.calibrate(plant, held=1)
    problems = calibrated_problems(bench, plant, final, pick)
    step_edge = edge_of(bench.trace, "freq", 1)
    if step_edge != RUN_LENGTH + 1:
        problems.append(f"first run ended on E{step_edge}, not E{RUN_LENGTH + 1}")
    tally.case("stale above through reset, charged outputs, Vin 1.00 V", problems)
    tally.finish()


# Weak cell: slow rise after the move to High

@cocotb.test(timeout_time=5, timeout_unit="ms")
async def slow_rise(dut):
    tally = Tally("slow_rise")
    bench = Bench(dut)
    await bench.start()
    model = shared_model()
    vin = 0.6
    trip = model.parameters["tt"].trip_v
    normal = model.point("tt", 0, 0, vin).vout1
    high = model.point("tt", 1, 0, vin).vout1
    label = f"slow rise in High, Vin {vin:.2f} V"
    if not normal < trip < high:
        tally.case(label, [f"the model gives {normal:.4f} V in Normal and {high:.4f} V in High at 2 MHz, "
                           f"so Vout1 does not cross the {trip:.4f} V trip point on the move to High"])
        tally.finish()
        return

    # Time constant chosen so that Vout1 crosses the trip point 15 us after the move
    time_constant = SLOW_CROSSING_S / math.log((high - normal) / (high - trip))
    pick = model.pick("tt", vin)
    plant = Converter(model, "tt", vin, high_time_constant=time_constant)
    final = await bench.calibrate(plant)
    problems = calibrated_problems(bench, plant, final, pick)
    trace = bench.trace
    moved = edge_of(trace, "mode", 1)
    first_above = first_edge(trace, lambda row: row["edge"] > NORMAL_TIMEOUT and row["sampled"] == 1)
    stepped = edge_of(trace, "freq", 1)
    if moved != NORMAL_TIMEOUT:
        problems.append(f"moved to High on E{moved}, not E{NORMAL_TIMEOUT}")
    if first_above is None or first_above - NORMAL_TIMEOUT < SLOW_CYCLES:
        problems.append(f"first above decision in High on E{first_above}, so the rise was not slow")
    elif stepped != first_above + RUN_LENGTH - 1:
        problems.append(f"freq stepped on E{stepped}, the eighth above decision was on "
                        f"E{first_above + RUN_LENGTH - 1}")
    tally.case(f"{label}, time constant {time_constant * 1e6:.1f} us", problems,
               first_above=first_above, stepped=stepped)
    tally.finish()


# Timeouts with Vout1 held below the trip point

@cocotb.test(timeout_time=5, timeout_unit="ms")
async def timeouts(dut):
    tally = Tally("timeouts")
    bench = Bench(dut)
    await bench.start()
    model = shared_model()
    trip = model.parameters["tt"].trip_v
    plant = Converter(model, "tt", 0.6, ceiling=trip - BELOW_TRIP_V)
    final = await bench.calibrate(plant)
    trace = bench.trace

    problems = bench.sequence_problems(NORMAL_TIMEOUT + 1)
    moved = edge_of(trace, "mode", 1)
    if moved != NORMAL_TIMEOUT:
        problems.append(f"moved to High on E{moved}, not E{NORMAL_TIMEOUT}")
    if any(row["freq"] != 0 for row in trace):
        problems.append("freq left 2 MHz")
    tally.case("Normal timeout on E48", problems)

    problems = bench.sequence_problems() + done_problems(bench, HIGH_DONE_EDGE)
    problems += final_problems(final, (1, 0), "expected")
    done_edge = edge_of(trace, "done", 1)
    if done_edge != HIGH_DONE_EDGE:
        problems.append(f"done on E{done_edge}, not E{HIGH_DONE_EDGE}")
    tally.case("High timeout on E128, High 2 MHz", problems)

    # Clock left running after done, with above toggling
    await bench.to_slot(0)
    bench.free_running = True
    held = []
    for cycle in range(20):
        dut.above.value = cycle % 2
        await Timer(PERIOD_NS, "ns")
        held.append(bench.outputs())
    bench.free_running = False
    changed = [outputs for outputs in held if outputs != final]
    tally.case("outputs hold after done with clk running",
               [f"outputs moved to {changed[0]}"] if changed else [])
    tally.finish()


# Run lengths

def script_from(runs, default):
    """Decisions as (first edge, last edge, value) runs, default elsewhere."""
    def decide(edge):
        for first, last, value in runs:
            if first <= edge <= last:
                return value
        return default
    return decide


async def scripted(bench, script):
    await bench.restart(script=script)
    await bench.until_done()
    await Timer(3 * LATCH_CLEAR_NS, "ns")
    return bench.outputs()


def steady_problems(trace, key, value, first, last):
    rows = [row for row in trace if first <= row["edge"] <= last]
    moved = [row["edge"] for row in rows if row[key] != value]
    if len(rows) != last - first + 1:
        return [f"trace ends before E{last}"]
    return [f"{key} left {value} on E{moved[0]}"] if moved else []


@cocotb.test(timeout_time=5, timeout_unit="ms")
async def run_lengths(dut):
    tally = Tally("run_lengths")
    bench = Bench(dut)
    await bench.start()

    await scripted(bench, script_from([(2, 8, 1), (9, 9, 0)], 1))
    sequence = bench.sequence_problems()
    tally.case("seven above then below do not count in Normal",
               sequence + steady_problems(bench.trace, "freq", 0, 2, 16))
    stepped = edge_of(bench.trace, "freq", 1)
    tally.case("eight above count in Normal",
               sequence + ([] if stepped == 17 else [f"freq 1 on E{stepped}, not E17"]))

    await scripted(bench, script_from([(49, 55, 1), (56, 56, 0), (57, 200, 1)], 0))
    sequence = bench.sequence_problems()
    tally.case("seven above then below do not count in High",
               sequence + steady_problems(bench.trace, "mode", 1, 48, 70)
               + steady_problems(bench.trace, "freq", 0, 2, 63))
    stepped = edge_of(bench.trace, "freq", 1)
    tally.case("eight above count in High",
               sequence + ([] if stepped == 64 else [f"freq 1 on E{stepped}, not E64"]))

    await scripted(bench, script_from([(41, 200, 1)], 0))
    stepped = edge_of(bench.trace, "freq", 1)
    tally.case("a run ending on E48 keeps Normal",
               bench.sequence_problems() + steady_problems(bench.trace, "mode", 0, 1, 60)
               + ([] if stepped == 48 else [f"freq 1 on E{stepped}, not E48"]))

    await scripted(bench, script_from([(42, 200, 1)], 0))
    moved = edge_of(bench.trace, "mode", 1)
    stepped = edge_of(bench.trace, "freq", 1)
    tally.case("seven above by E48 move to High and start again",
               bench.sequence_problems()
               + ([] if moved == 48 else [f"High on E{moved}, not E48"])
               + ([] if stepped == 56 else [f"freq 1 on E{stepped}, not E56"]))

    await scripted(bench, script_from([(121, 300, 1)], 0))
    stepped = edge_of(bench.trace, "freq", 1)
    done_edge = edge_of(bench.trace, "done", 1)
    tally.case("a run ending on E128 beats the High timeout",
               bench.sequence_problems()
               + ([] if stepped == 128 else [f"freq 1 on E{stepped}, not E128"])
               + ([] if done_edge == 168 else [f"done on E{done_edge}, not E168"]))

    final = await scripted(bench, script_from([(29, 29, 0)], 1))
    done_edge = edge_of(bench.trace, "done", 1)
    tally.case("a below decision on the last check edge falls back",
               bench.sequence_problems() + final_problems(final, (0, 0), "expected")
               + ([] if done_edge == 29 else [f"done on E{done_edge}, not E29"]))

    final = await scripted(bench, script_from([(22, 22, 0)], 1))
    done_edge = edge_of(bench.trace, "done", 1)
    tally.case("a below decision on the first check edge still takes all eight",
               bench.sequence_problems() + final_problems(final, (0, 0), "expected")
               + ([] if done_edge == 29 else [f"done on E{done_edge}, not E29"]))
    tally.finish()


# Test override

async def override_problems(bench, state, code_three):
    dut = bench.dut
    problems = []
    seen = level(dut.state)
    if seen is None or seen >= len(STATES) or STATES[seen] != state:
        problems.append(f"the bench reached state {seen}, not {state}")
    calibrated = bench.outputs()
    edge = bench.edge
    dut.force_en.value = 1
    for force_mode in (0, 1):
        for force_freq in range(4):
            dut.force_mode.value = force_mode
            dut.force_freq.value = force_freq
            await Timer(1, "ns")
            shown = (level(dut.mode), level(dut.freq))
            wanted = (force_mode, 2 if force_freq == 3 else force_freq)
            if shown != wanted:
                problems.append(f"forced {force_mode}, {force_freq} showed mode, freq {shown}")
            if force_freq == 3:
                code_three.append(shown[1] == 2)
            flags = {key: value for key, value in bench.outputs().items() if key not in ("mode", "freq")}
            if flags != {key: calibrated[key] for key in flags}:
                problems.append(f"forcing moved done or the enables to {flags}")
    if bench.edge != edge:
        problems.append("a clock edge came during the override")

    dut.force_en.value = 0
    await Timer(1, "ns")
    released = bench.outputs()
    release_problems = [] if released == calibrated else [f"read {released} after release, {calibrated} before"]
    return problems, release_problems


@cocotb.test(timeout_time=5, timeout_unit="ms")
async def force_override(dut):
    tally = Tally("force_override")
    bench = Bench(dut)
    await bench.start()
    code_three = []

    async def check(state):
        held, released = await override_problems(bench, state, code_three)
        tally.case(f"force_en overrides at once in {state}", held)
        tally.case(f"force_en released in {state}", released)

    async def between(edge):
        await bench.until_edge(edge)
        await Timer(HALF_NS, "ns")

    await bench.restart(script=script_from([], 1))
    await check("FIRST")
    await between(3)
    await check("HUNT_NORMAL")
    await between(12)
    await check("SETTLE")
    await between(24)
    await check("CHECK")
    await bench.until_done()
    await Timer(3 * LATCH_CLEAR_NS, "ns")
    done_edge = edge_of(bench.trace, "done", 1)
    stopped = [] if bench.edge == done_edge and level(dut.logic_clock_enable) == 0 else ["clk still running"]
    await check("FINISHED")
    tally.case("clock stopped during the override after done", stopped)

    await bench.restart(script=script_from([], 0))
    await between(NORMAL_TIMEOUT + 2)
    await check("HUNT_HIGH")

    wrong = code_three.count(False)
    tally.case("force_freq 3 shows 2",
               [] if code_three and not wrong else [f"{wrong} of {len(code_three)} showed another code"])
    tally.finish()
