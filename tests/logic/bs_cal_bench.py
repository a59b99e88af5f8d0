# ---------------------------------------------------------------------------
# bs_cal_bench.py  bs_cal against the comparator model, cocotb
# ---------------------------------------------------------------------------
import json
import os
import sys
from pathlib import Path

import cocotb
import numpy as np
from cocotb.triggers import Timer

import cases

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from boltsense.model import Comparator, Trim  # noqa: E402

HALF_NS = cases.PERIOD_NS / 2
TRIM = Trim(cases.UNIT)
RESET = (cases.START_CODE, 1, 0)


def known(handle):
    text = str(handle.value)
    return int(text, 2) if text and set(text) <= {"0", "1"} else None


def show(state):
    code, park, done = state
    code = "x" if code is None else format(code, "06b")
    return f"trim {code} park {park} done {done}"


def follow(comparator):
    """The comparator's decision on the DAC state it saw at the edge."""
    return lambda edge, code, park: code is not None and park is not None and comparator.decide(0.0, code, bool(park))


# ---------------------------------------------------------------------------
# Clocking, reset and checks
# ---------------------------------------------------------------------------

class Bench:
    def __init__(self, dut):
        self.dut = dut
        self.edges = 0
        self.source = lambda edge, code, park: False
        self.results = Path(os.environ["LOGIC_RESULTS"])

    def state(self):
        return known(self.dut.trim), known(self.dut.park), known(self.dut.done)

    def check(self, name, passed, detail=""):
        with self.results.open("a") as results:
            results.write(json.dumps({"name": name, "passed": bool(passed), "detail": detail}) + "\n")
        if not passed:
            self.dut._log.warning("miss: %s: %s", name, detail)

    # The comparator decides at the rising edge on the DAC state held before it,
    # and dec follows one clock-to-output delay later, to be counted at the next edge.
    async def cycle(self):
        await Timer(HALF_NS, unit="ns")
        code, park, _ = self.state()
        self.dut.clk.value = 1
        self.edges += 1
        await Timer(cases.CLOCK_TO_OUTPUT_NS, unit="ns")
        self.dut.dec.value = int(bool(self.source(self.edges + 1, code, park)))
        await Timer(HALF_NS - cases.CLOCK_TO_OUTPUT_NS, unit="ns")
        self.dut.clk.value = 0
        return self.state()

    async def reset(self, cycles=3):
        self.dut.rst_n.value = 0
        held = []
        for _ in range(cycles):
            held.append(await self.cycle())
        self.dut.rst_n.value = 1
        self.edges = 0
        return held

    async def run(self, limit=cases.EDGE_LIMIT):
        """States after each edge up to DONE, at most limit edges."""
        trace = []
        while len(trace) < limit:
            trace.append(await self.cycle())
            if trace[-1][2] == 1:
                break
        return trace

    async def calibrate(self, comparator):
        await self.reset()
        self.source = follow(comparator)
        return await self.run()


def done_edge(trace):
    return len(trace) if trace and trace[-1][2] == 1 else None


def judge(comparator, trace, tolerance):
    """Residual within tolerance, or the code at its end beyond the reach."""
    if done_edge(trace) is None:
        return False, f"no DONE in {len(trace)} edges, {show(trace[-1])}"
    code = trace[-1][0]
    if code is None:
        return False, "trim unknown at DONE"
    residual = comparator.residual(code)
    detail = f"code {code}, residual {residual * 1e9:+.2f} nA"
    if abs(comparator.offset) > cases.REACH:
        return code == (63 if comparator.offset > 0 else 0), detail
    return abs(residual) <= tolerance, f"{detail}, limit {tolerance * 1e9:.2f} nA"


async def start(dut):
    dut.clk.value = 0
    dut.dec.value = 0
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    return Bench(dut)


# ---------------------------------------------------------------------------
# Residual after calibration
# ---------------------------------------------------------------------------

@cocotb.test()
async def residuals(dut):
    bench = await start(dut)

    groups = [("step", cases.STEP_OFFSETS), ("bit4", cases.BIT4_OFFSETS), ("end", cases.END_OFFSETS)]
    for group, offsets in groups:
        for offset in offsets:
            comparator = Comparator(offset, TRIM)
            trace = await bench.calibrate(comparator)
            bench.check(cases.offset_name(group, offset), *judge(comparator, trace, cases.UNIT * cases.ROUNDING))

    for index, offset in enumerate(cases.NOISE_OFFSETS):
        rng = np.random.default_rng(cases.NOISE_SEED + index)
        comparator = Comparator(offset, TRIM, cases.NOISE_RMS, rng)
        trace = await bench.calibrate(comparator)
        bench.check(cases.offset_name("noise", offset), *judge(comparator, trace, cases.NOISE_TOLERANCE))


# ---------------------------------------------------------------------------
# Reset during the search and after DONE
# ---------------------------------------------------------------------------

async def restart(bench, name):
    """Hold reset, release it and search again for the second offset."""
    held = await bench.reset()
    comparator = Comparator(cases.SECOND_OFFSET, TRIM)
    bench.source = follow(comparator)
    trace = await bench.run()

    before = cases.vote_edges(5)[-1] - 1
    parked = held + trace[:before]
    wrong = [show(state) for state in parked if state != RESET]
    bench.check(f"{name} restart", len(trace) >= before and not wrong,
                f"{len(wrong)} of {len(parked)} states off the reset state, first {wrong[:1]}")

    edge = done_edge(trace)
    early = [index + 1 for index, state in enumerate(trace[:-1]) if state[2] != 0]
    passed, detail = judge(comparator, trace, cases.UNIT * cases.ROUNDING)
    bench.check(f"{name} result", passed and edge == cases.DONE_EDGE and not early,
                f"{detail}, DONE at edge {edge}, not low at edges {early[:3]}")


@cocotb.test()
async def resets(dut):
    bench = await start(dut)

    for edge in cases.RESET_EDGES:
        name = f"reset at edge {edge}"
        await bench.reset()
        bench.source = follow(Comparator(cases.FIRST_OFFSET, TRIM))
        await bench.run(limit=edge)

        # No rising edge passes between the fall of rst_n and the look
        dut.rst_n.value = 0
        await Timer(1, unit="ns")
        seen = bench.state()
        bench.check(f"{name} outputs", seen == RESET, show(seen))
        await restart(bench, name)

    trace = await bench.calibrate(Comparator(cases.FIRST_OFFSET, TRIM))
    for _ in range(5):
        await bench.cycle()
    dut.rst_n.value = 0
    await Timer(1, unit="ns")
    seen = bench.state()
    bench.check("reset after done outputs", done_edge(trace) is not None and seen == RESET,
                f"DONE at edge {done_edge(trace)}, then {show(seen)}")
    await restart(bench, "reset after done")


# ---------------------------------------------------------------------------
# DONE and PARK timing, code frozen after DONE
# ---------------------------------------------------------------------------

@cocotb.test()
async def timing(dut):
    bench = await start(dut)
    trace = await bench.calibrate(Comparator(cases.TIMING_OFFSET, TRIM))

    edge = done_edge(trace)
    early = [index + 1 for index, state in enumerate(trace[:-1]) if state[2] != 0]
    bench.check("done edge", edge == cases.DONE_EDGE and not early,
                f"DONE at edge {edge}, high before at edges {early[:3]}")

    parks = [state[1] for state in trace]
    fall = parks.index(0) + 1 if 0 in parks else None
    steady = fall is not None and all(park == 1 for park in parks[:fall - 1]) and all(park == 0 for park in parks[fall - 1:])
    bench.check("park edge", steady and edge is not None and edge - fall == cases.DONE_DELAY,
                f"PARK falls at edge {fall}, DONE at edge {edge}")

    # Frozen code
    final = trace[-1]
    rng = np.random.default_rng(cases.FROZEN_SEED)
    sources = {
        "random": lambda edge, code, park: rng.random() < 0.5,
        "low":    lambda edge, code, park: False,
        "high":   lambda edge, code, park: True,
    }
    for votes in cases.FROZEN_VOTES:
        bench.source = sources[votes]
        moved = []
        for _ in range(cases.FROZEN_CYCLES):
            state = await bench.cycle()
            if state != final:
                moved.append(show(state))
        bench.check(f"frozen dec {votes}", edge is not None and not moved,
                    f"{len(moved)} of {cases.FROZEN_CYCLES} cycles off {show(final)}")

    # The clock stays stopped from here until the next reset's cycles
    dut.rst_n.value = 0
    await Timer(10 * cases.PERIOD_NS, unit="ns")
    seen = bench.state()
    bench.check("park without clock", final[1] == 0 and seen == RESET, f"from {show(final)} to {show(seen)}")


# ---------------------------------------------------------------------------
# Scripted votes
# ---------------------------------------------------------------------------

def script(bit, ones, fallback):
    """Ones of eight in the bit's window, the opposite vote on its settling edges."""
    window = cases.vote_edges(bit)
    clear = ones >= cases.MAJORITY
    chosen = {window[(bit + k) % cases.VOTES] for k in range(ones)}
    settling = set(cases.settle_edges(bit))

    def source(edge, code, park):
        if edge in window:
            return edge in chosen
        if edge in settling:
            return not clear
        return fallback(edge, code, park)
    return source


@cocotb.test()
async def votes(dut):
    bench = await start(dut)
    fallback = follow(Comparator(0.0, TRIM))

    for bit in range(5, -1, -1):
        decision = cases.vote_edges(bit)[-1]
        for ones in cases.SCRIPTED_ONES:
            await bench.reset()
            bench.source = script(bit, ones, fallback)
            trace = await bench.run(limit=decision)
            code = trace[-1][0] if len(trace) == decision else None
            kept = None if code is None else code >> bit & 1
            expected = 0 if ones >= cases.MAJORITY else 1
            bench.check(f"votes bit {bit} {ones} of 8", kept == expected,
                        f"bit {bit} is {kept} after edge {decision}, expected {expected}")
