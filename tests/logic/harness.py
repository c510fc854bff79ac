"""Converter, comparator and clock around the calibration logic, for the cocotb cases."""

import json
import math
import os
import sys
from pathlib import Path

import cocotb
from cocotb.simtime import get_sim_time
from cocotb.triggers import First, RisingEdge, Timer

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model import calibration, converter, parameters  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")

PERIOD_NS = 500
HALF_NS = PERIOD_NS // 2
RELEASE_BEFORE_EDGE_NS = 150
LATCH_CLEAR_NS = 1600

NORMAL_TIMEOUT = 48
HIGH_TIMEOUT = 80
SETTLE_CYCLES = 12
RUN_LENGTH = 8
CHECK_CYCLES = SETTLE_CYCLES + RUN_LENGTH
NORMAL_DONE_BOUND = NORMAL_TIMEOUT + 2 * CHECK_CYCLES
HIGH_DONE_BOUND = NORMAL_TIMEOUT + HIGH_TIMEOUT + 2 * CHECK_CYCLES
EDGE_LIMIT = HIGH_DONE_BOUND + 20


def now_s():
    return get_sim_time("ps") * 1e-12


def level(handle):
    text = str(handle.value)
    return int(text, 2) if text and set(text) <= {"0", "1"} else None


class Model:
    def __init__(self):
        self.parameters = {corner: parameters.load(ROOT / "model" / "corners" / f"{corner}.toml")
                           for corner in CORNERS}
        self.points = {}

    def point(self, corner, mode, step, vin):
        key = (corner, mode, step, round(vin, 3))
        if key not in self.points:
            self.points[key] = converter.operate(self.parameters[corner], mode, step, vin)
        return self.points[key]

    def pick(self, corner, vin):
        setting, asked = calibration.pick(self.parameters[corner], vin)
        for seen, operating in asked.items():
            self.points.setdefault((corner, seen.mode, seen.step, round(vin, 3)), operating)
        return setting.mode, setting.step


_model = None


def shared_model():
    global _model
    if _model is None:
        _model = Model()
    return _model


class Converter:
    """Vout1 as a first-order step toward the model's settled value at the setting in use."""

    def __init__(self, model, corner, vin, ceiling=None, high_time_constant=None, start_v=0.0):
        self.model = model
        self.corner = corner
        self.vin = vin
        self.parameters = model.parameters[corner]
        self.ceiling = ceiling
        self.high_time_constant = high_time_constant
        self.start_v = start_v
        self.invalid = []

    def start(self, time, mode, freq):
        self.vout1 = self.start_v
        self.time = time
        self.target = self.start_v
        self.time_constant = 1.0
        self.switch(time, mode, freq)

    def advance(self, time):
        elapsed = time - self.time
        if elapsed > 0:
            self.vout1 = self.target + (self.vout1 - self.target) * math.exp(-elapsed / self.time_constant)
        self.time = time

    def switch(self, time, mode, freq):
        self.advance(time)
        if mode is None or freq not in (0, 1, 2):
            self.invalid.append((round(time * 1e6, 3), mode, freq))
            return
        operating = self.model.point(self.corner, mode, freq, self.vin)
        self.target = operating.vout1 if self.ceiling is None else min(operating.vout1, self.ceiling)
        self.time_constant = operating.time_constant
        if mode == 1 and self.high_time_constant is not None:
            self.time_constant = self.high_time_constant

    def decide(self, time):
        self.advance(time)
        return int(calibration.above(self.parameters, self.vout1))


def expected_outputs(samples):
    """(mode, freq, done) after each edge, from the above samples taken on E1, E2 and on."""
    outputs = []
    mode, freq, done = 0, 0, 0
    phase, run, step_edge, held = "first", 0, 0, True
    for edge, sample in enumerate(samples, start=1):
        if done:
            pass
        # E1 ignored
        elif phase == "first":
            phase = "normal"
        elif phase in ("normal", "high"):
            run = run + 1 if sample else 0
            if run == RUN_LENGTH:
                phase, freq, step_edge = "check", 1, edge
            elif phase == "normal" and edge == NORMAL_TIMEOUT:
                phase, mode, run = "high", 1, 0
            elif phase == "high" and edge == NORMAL_TIMEOUT + HIGH_TIMEOUT:
                done = 1
        else:
            offset = edge - step_edge
            if offset == SETTLE_CYCLES:
                held = True
            elif offset > SETTLE_CYCLES:
                held = held and bool(sample)
                if offset == CHECK_CYCLES:
                    if not held:
                        freq, done = freq - 1, 1
                    elif freq == 2:
                        done = 1
                    else:
                        freq, step_edge = freq + 1, edge
        outputs.append((mode, freq, done))
    return outputs


def first_edge(trace, test):
    return next((row["edge"] for row in trace if test(row)), None)


class Tally:
    def __init__(self, test):
        self.test = test
        self.path = Path(os.environ.get("LOGIC_CASES", ROOT / "build" / "logic" / "cases.jsonl"))
        self.failures = 0

    def _write(self, record):
        with self.path.open("a") as file:
            file.write(json.dumps(record) + "\n")

    def case(self, name, problems, **notes):
        problems = [problem for problem in problems if problem]
        self._write({"test": self.test, "case": name, "passed": not problems, "problems": problems, **notes})
        if problems:
            self.failures += 1
            cocotb.log.error("FAILED %s: %s", name, "; ".join(problems))

    def finish(self):
        self._write({"test": self.test, "finished": True})
        assert self.failures == 0, f"{self.failures} case(s) failed in {self.test}"


class Bench:
    """Gated 2 MHz clock, a strobed comparator with its latch, and a converter or a scripted decision list."""

    def __init__(self, dut):
        self.dut = dut
        self.delay_ps = self._delay_ps("tt")
        self.edge = 0
        self.trace = []
        self.plant = None
        self.script = None
        self.active = False
        self.free_running = False
        self.run_id = 0
        self.strobes = 0

    @staticmethod
    def _delay_ps(corner):
        return max(1, round(shared_model().parameters[corner].decision_delay_s * 1e12))

    async def start(self):
        dut = self.dut
        dut.clk.value = 0
        dut.rst_n.value = 0
        dut.above.value = 0
        dut.force_en.value = 0
        dut.force_mode.value = 0
        dut.force_freq.value = 0
        await self.to_slot(0)
        cocotb.start_soon(self._clock())
        cocotb.start_soon(self._follow())
        await Timer(PERIOD_NS, "ns")

    async def _clock(self):
        dut = self.dut
        while True:
            # Gated like the clock generator's logic clock
            await Timer(HALF_NS, "ns")
            if not (self.free_running or level(dut.logic_clock_enable) == 1):
                await Timer(HALF_NS, "ns")
                continue
            time = now_s()
            sampled = level(dut.above)
            strobe = self.active and level(dut.sense_enable) == 1
            if self.active:
                self.edge += 1
            # Strobe and decision
            decision = None
            if strobe:
                if self.script is not None:
                    decision = self.script(self.edge + 1)
                elif self.plant is not None:
                    decision = self.plant.decide(time)
            delay = self.delay_ps
            dut.clk.value = 1
            await Timer(delay, "ps")
            if decision is not None:
                dut.above.value = decision
                self.strobes += 1
                cocotb.start_soon(self._clear_latch(self.run_id, self.strobes))
            # Outputs after the edge
            if self.active:
                self.trace.append({
                    "edge": self.edge, "sampled": sampled,
                    "mode": level(dut.mode), "freq": level(dut.freq), "done": level(dut.done),
                    "sense_enable": level(dut.sense_enable),
                    "logic_clock_enable": level(dut.logic_clock_enable),
                    "vout1": None if self.plant is None else self.plant.vout1,
                })
            await Timer(HALF_NS * 1000 - delay, "ps")
            dut.clk.value = 0

    # The comparator latch clears while its strobe is stopped, so a bit left after done reads 0 later.
    async def _clear_latch(self, run_id, strobe):
        await Timer(LATCH_CLEAR_NS, "ns")
        if run_id == self.run_id and strobe == self.strobes:
            self.dut.above.value = 0

    async def _follow(self):
        dut = self.dut
        while True:
            await First(dut.mode.value_change, dut.freq.value_change)
            if self.active and self.plant is not None:
                self.plant.switch(now_s(), level(dut.mode), level(dut.freq))

    async def to_slot(self, offset_ns):
        """Wait for the next time that is offset_ns into a clock period (rising edges at 250 ns)."""
        time_ps = round(get_sim_time("ps"))
        wait = (offset_ns * 1000 - time_ps) % (PERIOD_NS * 1000)
        await Timer(wait or PERIOD_NS * 1000, "ps")

    async def restart(self, plant=None, script=None, held=0):
        dut = self.dut
        await self.to_slot(0)
        self.active = False
        self.run_id += 1
        self.plant = None
        self.script = None
        self.free_running = False
        dut.rst_n.value = 0
        dut.above.value = held
        dut.force_en.value = 0
        dut.force_mode.value = 0
        dut.force_freq.value = 0
        await Timer(2 * PERIOD_NS, "ns")
        await self.to_slot(HALF_NS - RELEASE_BEFORE_EDGE_NS)
        self.edge = 0
        self.trace = []
        self.delay_ps = self._delay_ps("tt" if plant is None else plant.corner)
        if plant is not None:
            plant.start(now_s(), level(dut.mode), level(dut.freq))
        self.plant = plant
        self.script = script
        self.active = True
        dut.rst_n.value = 1

    async def until_done(self, limit=EDGE_LIMIT):
        if level(self.dut.done) != 1:
            await First(RisingEdge(self.dut.done), Timer(limit * PERIOD_NS, "ns"))

    async def until_edge(self, edge):
        deadline = get_sim_time("ns") + (edge - self.edge + 2) * PERIOD_NS
        while self.edge < edge and get_sim_time("ns") < deadline:
            await First(RisingEdge(self.dut.clk), Timer(PERIOD_NS, "ns"))

    async def calibrate(self, plant, held=0):
        await self.restart(plant=plant, held=held)
        await self.until_done()
        await Timer(3 * LATCH_CLEAR_NS, "ns")
        return self.outputs()

    def outputs(self):
        dut = self.dut
        return {name: level(getattr(dut, name))
                for name in ("mode", "freq", "done", "sense_enable", "logic_clock_enable")}

    def samples(self):
        return [row["sampled"] for row in self.trace]

    def sequence_problems(self, last_edge=None):
        """Every edge's outputs against the sequence, from the decisions the logic sampled."""
        samples = self.samples()[:last_edge]
        if any(sample is None for sample in samples):
            return [f"above unknown at edge {samples.index(None) + 1}"]
        for row, (mode, freq, done) in zip(self.trace, expected_outputs(samples)):
            seen = (row["mode"], row["freq"], row["done"])
            enables = (row["sense_enable"], row["logic_clock_enable"])
            if seen != (mode, freq, done) or enables != (1 - done, 1 - done):
                return [f"edge {row['edge']}: mode, freq, done {seen} and enables {enables}, "
                        f"the sequence gives {(mode, freq, done)}"]
        return []
