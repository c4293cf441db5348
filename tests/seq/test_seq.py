"""Sequencer testbench"""
import json
import logging
import os
import random

import cocotb
from cocotb.triggers import ReadOnly, Timer
from cocotb.types import Logic, LogicArray
from cocotb.utils import get_sim_time

from model import OUTPUTS, READ, WRITE, ClockGate, Sequencer

PERIOD = 20000
HALF = PERIOD // 2
SEED = 20261224
CYCLES = 1200
RESET_CYCLES = 8
MAX_REPORTED = 20

# sample points in a clock period, ps after the rising edge
SAMPLES = (500, 5000, 9500, 10500, 15000, 19500)

# least count of each case that the traffic must reach
COVERAGE_FLOOR = {
    "ret_rise_clock_high": 10,
    "ret_rise_clock_low": 10,
    "ret_fall_clock_high": 10,
    "ret_fall_clock_low": 10,
    "read_open_at_ret_rise": 5,
    "write_open_at_ret_rise": 5,
    "access_cut_short_by_ret": 5,
    "request_at_wake_edge": 10,
    "ret_before_wake_edge": 2,
    "write_and_read_requested": 50,
    "reads": 200,
    "writes": 200,
}

INPUTS = {"we": 1, "re": 1, "a": 4, "d": 16}

log = logging.getLogger("cocotb.seq_bench")


def progress(text):
    log.info("seq_bench: %s", text)


def save(section, record):
    path = os.environ["SEQ_BENCH_SUMMARY"]
    summary = {}
    if os.path.exists(path):
        with open(path) as handle:
            summary = json.load(handle)
    summary[section] = record
    with open(path, "w") as handle:
        json.dump(summary, handle, indent=1)


class Checker:
    """Compares every output of the block with the model and counts the mismatches."""

    def __init__(self, dut):
        self.dut = dut
        self.checks = 0
        self.mismatches = 0

    def compare(self, expected, when):
        for name in OUTPUTS:
            self.checks += 1
            text = str(getattr(self.dut, name).value)
            if set(text) - {"0", "1"}:
                self.report(f"{when}: {name} is {text}, not a known level")
            elif expected[name] is not None and int(text, 2) != expected[name]:
                self.report(f"{when}: {name} is {int(text, 2)}, model {expected[name]}")

    def report(self, text):
        self.mismatches += 1
        if self.mismatches <= MAX_REPORTED:
            log.error("mismatch at %s", text)
        elif self.mismatches == MAX_REPORTED + 1:
            log.error("further mismatches are counted, not listed")


def drive(dut, name, value):
    width = INPUTS.get(name, 1)
    if value is None:
        getattr(dut, name).value = LogicArray("X" * width) if width > 1 else Logic("X")
    else:
        getattr(dut, name).value = value


def random_inputs(rng):
    return {"we": int(rng.random() < 0.45), "re": int(rng.random() < 0.5),
            "a": rng.randrange(16), "d": rng.getrandbits(16)}


def phase_offset(rng):
    """A point in either half of the clock period, at least 0.3 ns from both edges."""
    return rng.choice((0, HALF)) + rng.randrange(3, 98) * 100


def clear_of_edges(time):
    if time % HALF < 200 or time % HALF > HALF - 200:
        return time + 400
    return time


def schedule(rng, start, cycles):
    """Events of the bench clock CLK, the retention request RET, the isolation ISO and the inputs.

    ISO is the block's reset. It rises 1 to 14 ns after RET (the longest insertion delay plus the
    write pulse) and falls 0.5 to 45 ns after RET (the switched supply ramping up).
    """
    events = {}
    end = start + cycles * PERIOD

    def add(time, name, value):
        events.setdefault(time, []).append((name, value))

    # clock and samples
    for k in range(cycles):
        begin = start + k * PERIOD
        add(begin, "CLK", 1)
        add(begin + HALF, "CLK", 0)
        for offset in SAMPLES:
            add(begin + offset, "sample", k)

    # inputs, changed once or twice a period at random points
    for k in range(cycles):
        for _ in range(rng.choice((1, 1, 2))):
            add(start + k * PERIOD + rng.randrange(10, 191) * 100, "inputs", random_inputs(rng))

    # retention: awake spans of 0 to 40 periods, retention spans of 1 to 5
    cycle = 2
    while True:
        ret_fall = start + cycle * PERIOD + phase_offset(rng)
        iso_fall = clear_of_edges(ret_fall + rng.randrange(5, 451) * 100)
        if rng.random() < 0.25:
            awake = rng.randrange(0, 3)
        else:
            awake = rng.randrange(3, 41)
        cycle = (iso_fall - start) // PERIOD + awake
        ret_rise = start + cycle * PERIOD + phase_offset(rng)
        if ret_rise <= iso_fall:
            ret_rise = iso_fall + 300
        iso_rise = clear_of_edges(ret_rise + rng.randrange(10, 141) * 100)
        cycle = (iso_rise - start) // PERIOD + rng.randrange(1, 6)
        if start + (cycle + 1) * PERIOD >= end:
            break
        add(ret_fall, "RET", 0)
        add(iso_fall, "ISO", 0)
        add(ret_rise, "RET", 1)
        add(iso_rise, "ISO", 1)

    return events


@cocotb.test()
async def reset_test(dut):
    """From power-up with every state bit unknown, ret makes every output known and idle."""
    rng = random.Random(SEED + 1)
    model = Sequencer()
    checker = Checker(dut)

    # power-up
    for name in ("clk", "ret") + tuple(INPUTS):
        drive(dut, name, None)
    await Timer(1, unit="ns")
    await ReadOnly()
    unknown = [name for name in OUTPUTS if set(str(getattr(dut, name).value)) - {"0", "1"}]
    progress(f"power-up, outputs unknown before ret: {' '.join(unknown) or 'none'}")
    await Timer(1, unit="ns")

    # assert ret with the clock still unknown
    dut.ret.value = 1
    model.set_ret(1)
    await ReadOnly()
    checker.compare(model.expected(), "ret rising from power-up")

    # clock and random inputs, some unknown, while ret is held
    for k in range(RESET_CYCLES):
        for offset in range(0, PERIOD, 2500):
            await Timer(2500, unit="ps")
            if offset in (0, HALF):
                level = 1 if offset == 0 else 0
                drive(dut, "clk", None if k < 2 else level)
            else:
                values = random_inputs(rng)
                for name in INPUTS:
                    drive(dut, name, None if rng.random() < 0.3 else values[name])
            await ReadOnly()
            checker.compare(model.expected(), f"retention period {k}, {offset} ps")

    progress(f"reset test: {RESET_CYCLES} periods in retention, {checker.checks} checks, "
             f"{checker.mismatches} mismatching")
    save("reset", {"completed": True, "checks": checker.checks, "mismatches": checker.mismatches})
    assert checker.mismatches == 0, f"{checker.mismatches} outputs unknown or not idle in retention"


@cocotb.test()
async def traffic_test(dut):
    """Seeded random reads and writes with RET rising and falling in both clock phases."""
    rng = random.Random(SEED)
    model = Sequencer()
    gate = ClockGate()
    checker = Checker(dut)
    coverage = dict.fromkeys(COVERAGE_FLOOR, 0)

    # start in retention
    state = {"CLK": 0, "RET": 1, "ISO": 1, "we": 0, "re": 0, "a": 0, "d": 0}
    for name in INPUTS:
        drive(dut, name, 0)
    dut.clk.value = 0
    dut.ret.value = 1
    model.set_ret(1)
    model.set_clk(0, 0, 0, 0, 0)
    await Timer(PERIOD, unit="ps")
    now = int(get_sim_time("ps"))
    start = (now // PERIOD + 1) * PERIOD
    events = schedule(rng, start, CYCLES)
    progress(f"traffic: {CYCLES} periods of 20 ns from {start / 1000:.0f} ns, seed {SEED}")

    cycles_done = 0
    for time in sorted(events):
        await Timer(time - now, unit="ps")
        now = time
        changes = events[time]
        sample = None
        for name, value in changes:
            if name == "inputs":
                state.update(value)
            elif name == "sample":
                sample = value
            else:
                # count the retention cases
                if name == "RET" and value != state["RET"]:
                    phase = "high" if state["CLK"] else "low"
                    edge = "rise" if value else "fall"
                    coverage[f"ret_{edge}_clock_{phase}"] += 1
                    if value and model.access == READ and not model.ret:
                        coverage["read_open_at_ret_rise"] += 1
                    if value and model.access == WRITE and not model.ret:
                        coverage["write_open_at_ret_rise"] += 1
                    if value and model.access and state["CLK"] and not model.ret:
                        coverage["access_cut_short_by_ret"] += 1
                    if value and not model.awake and not model.ret:
                        coverage["ret_before_wake_edge"] += 1
                state[name] = value

        # drive the block, reset before clock
        clock = gate.output(state["CLK"], state["RET"], state["ISO"])
        for name in INPUTS:
            drive(dut, name, state[name])
        dut.ret.value = state["ISO"]
        dut.clk.value = clock
        model.set_ret(state["ISO"])
        was_awake = model.awake
        rising = model.clk == 0 and clock == 1 and not model.ret
        model.set_clk(clock, state["we"], state["re"], state["a"], state["d"])
        if rising and not was_awake and (state["we"] or state["re"]):
            coverage["request_at_wake_edge"] += 1
        if rising and was_awake:
            if state["we"] and state["re"]:
                coverage["write_and_read_requested"] += 1
            if model.access == READ:
                coverage["reads"] += 1
            if model.access == WRITE:
                coverage["writes"] += 1

        await ReadOnly()
        where = f"{now / 1000:.1f} ns (period {(now - start) // PERIOD})"
        checker.compare(model.expected(), where)
        if sample is not None and (now - start) % PERIOD == SAMPLES[-1]:
            cycles_done += 1
            if cycles_done % 200 == 0 and cycles_done < CYCLES:
                progress(f"traffic: {cycles_done} periods, {checker.checks} checks, "
                         f"{checker.mismatches} mismatching")

    misses = [f"{name} {coverage[name]} < {floor}" for name, floor in COVERAGE_FLOOR.items()
              if coverage[name] < floor]
    progress("coverage: " + ", ".join(f"{name} {count}" for name, count in coverage.items()))
    for miss in misses:
        log.error("coverage short: %s", miss)
    progress(f"traffic: {cycles_done} periods, {checker.checks} checks, {checker.mismatches} mismatching")
    save("traffic", {"completed": cycles_done == CYCLES, "cycles": cycles_done, "checks": checker.checks,
                     "mismatches": checker.mismatches, "coverage_misses": misses})
    assert checker.mismatches == 0, f"{checker.mismatches} outputs differ from the model"
    assert not misses, "the traffic missed a retention or access case"
