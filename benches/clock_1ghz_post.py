# ---------------------------------------------------------------------------
# clock_1ghz_post.py  decisions and delay of the 1 GHz bench
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from boltsense.measure import MeasurementError, clock_to_output, crossings, read_wrdata, worst  # noqa: E402

NAMES = ["clk", "outp", "iin", "iref", "isource_in", "isource_ref"]
SOURCE_OHMS = 5e6

# As the deck places them
PERIOD = 1e-9
LEVEL_EDGES = 16
LEVELS = 24
SETTLE = 160 * PERIOD
JUDGED = 2

# OUTP nearer mid-supply than this fraction of VDD counts as undecided
UNDECIDED = 0.3


def judge(time, clock, outp, difference, half, end, period, level_edges, judged_edges):
    """Times of the wrong decisions, and the number judged."""
    edges = crossings(time, clock, half, "rise")
    following = np.append(edges[1:], np.inf)
    inside = edges < end
    if np.count_nonzero(inside) < 2:
        raise MeasurementError("fewer than two clock edges in the clocked part")
    edges, following = edges[inside], following[inside]
    if edges[-1] + period > time[-1]:
        raise MeasurementError("the waveform ends before the last decision is sampled")

    # A decision is OUTP at the next edge, where the output register samples
    # it. The clock may stop after the last edge, and the SR stage then holds.
    sampled = np.interp(np.minimum(following, edges + period), time, outp)
    sign = np.interp(edges, time, difference)
    if np.any(np.abs(sign) < 1e-12):
        raise MeasurementError("IIN equals IREF at a clock edge")
    high = sign > 0

    # Levels by the sign of the input, the last edges of each full one judged
    starts = np.concatenate([[0], np.flatnonzero(np.diff(high)) + 1, [len(edges)]])
    wrong, judged = [], 0
    for first, stop in zip(starts[:-1], starts[1:]):
        if stop - first != level_edges:
            continue
        for k in range(stop - judged_edges, stop):
            judged += 1
            decided = abs(sampled[k] - half) > UNDECIDED * 2 * half
            if not decided or (sampled[k] > half) != high[k]:
                wrong.append(float(edges[k]))
    if judged == 0:
        raise MeasurementError(f"no input level held for {level_edges} edges")
    return wrong, judged


def edge_delay(time, clock, outp, half, edge, period, rising):
    """Clock to OUTP at a measured edge that must toggle OUTP and hold it."""
    name = "rise" if rising else "fall"
    before = np.interp(edge - 0.3 * period, time, outp) > half
    if before == rising:
        raise MeasurementError(f"OUTP had already moved before the {name} edge")
    delay = clock_to_output(time, clock, outp, half, edge - 0.4 * period)
    if delay > period:
        raise MeasurementError(f"OUTP did not follow the {name} edge within a period")
    after = np.interp(edge + 0.9 * period, time, outp) > half
    if after != rising:
        raise MeasurementError(f"OUTP crossed after the {name} edge but did not stay")
    return delay


def figures(wave, vdd):
    time, half = wave["x"], vdd / 2
    pins = {pin: wave[f"isource_{pin}"] - wave[f"i{pin}"] / SOURCE_OHMS for pin in ("in", "ref")}
    difference = pins["in"] - pins["ref"]

    # Continuous part
    reversal = LEVELS * LEVEL_EDGES * PERIOD
    wrong, judged = judge(time, wave["clk"], wave["outp"], difference, half, reversal,
                          PERIOD, LEVEL_EDGES, JUDGED)

    # Measured edges after the held clock: OUTP falls, then rises
    first = reversal + SETTLE + 0.5 * PERIOD
    second = first + 4 * PERIOD + SETTLE
    delays, overdrive = {}, {}
    for name, edge in {"fall": first, "rise": second}.items():
        delays[name] = edge_delay(time, wave["clk"], wave["outp"], half, edge, PERIOD, name == "rise")
        overdrive[name] = abs(np.interp(edge, time, difference))
    slower, delay = worst(delays)

    return {
        "wrong_at": wrong,
        "wrong": len(wrong),
        "judged": judged,
        "delay_1ghz_rise_ns": delays["rise"] * 1e9,
        "delay_1ghz_fall_ns": delays["fall"] * 1e9,
        "delay_1ghz_ns": delay * 1e9,
        "overdrive_1ghz_na": overdrive[slower] * 1e9,
    }


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    result = figures(read_wrdata(folder / "clock_1ghz.txt", NAMES), vdd)
    for edge in result["wrong_at"]:
        print(f"# wrong decision at {edge * 1e9:.2f} ns")
    print(f"wrong = {result['wrong']}")
    print(f"judged = {result['judged']}")
    for name in ("delay_1ghz_rise_ns", "delay_1ghz_fall_ns", "delay_1ghz_ns"):
        print(f"{name} = {result[name]:.4f}")
    print(f"overdrive_1ghz_na = {result['overdrive_1ghz_na']:.2f}")


if __name__ == "__main__":
    main()
