# ---------------------------------------------------------------------------
# system_post.py  judges the system bench's decisions after DONE
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from boltsense.measure import MeasurementError, crossings, read_wrdata  # noqa: E402

NAMES = ["clk", "outp", "rstn", "done", "park", "t0", "t1", "t2", "t3", "t4", "t5", "ivdd", "iin", "iref"]
PERIOD = 4e-9
LAST = 8
OVERLOAD = 5e-6
SMALLEST = 0.099e-6


def level_segments(difference):
    """Index of the input level that each clock edge falls in."""
    steps = np.abs(np.diff(difference)) > 1e-9
    return np.concatenate([[0], np.cumsum(steps)])


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read_wrdata(folder / "system.txt", NAMES)
    time, half = wave["x"], vdd / 2

    # Reset, DONE and clock edges
    edges = crossings(time, wave["clk"], half, "rise")
    release = crossings(time, wave["rstn"], half, "rise")
    done = crossings(time, wave["done"], half, "rise")
    if len(release) == 0:
        raise MeasurementError("RST_N never rose")
    if len(done) == 0:
        raise MeasurementError("DONE never rose")
    release, done = release[0], done[0]
    done_cycles = int(np.sum((edges > release) & (edges <= done)))

    # Decisions: OUTP three quarters of a period after each edge
    edges = edges[edges + 0.75 * PERIOD < time[-1]]
    decision = np.interp(edges + 0.75 * PERIOD, time, wave["outp"]) > half
    difference = np.interp(edges, time, wave["iin"] - wave["iref"])
    correct = decision == (difference > 0)
    segment = level_segments(difference)

    # Judged edges: all of the first level after DONE, the last 8 of each later one
    after = edges > done
    first = segment[np.argmax(after)]
    judged = np.zeros(len(edges), bool)
    judged |= after & (segment == first)
    settle, recovery = [], []
    for level in range(first + 1, segment[-1] + 1):
        members = np.flatnonzero(segment == level)
        judged[members[-LAST:]] = True
        wrong_at = np.flatnonzero(~correct[members])
        cycles = 0 if len(wrong_at) == 0 else int(wrong_at[-1]) + 1
        previous = difference[members[0] - 1]
        (recovery if abs(previous) > OVERLOAD else settle).append(cycles)
    judged &= np.abs(difference) >= SMALLEST
    if not judged.any():
        raise MeasurementError("no decision was judged")
    wrong = judged & ~correct
    for index in np.flatnonzero(wrong):
        print(f"# wrong decision at {edges[index] * 1e9:.2f} ns, IIN - IREF = {difference[index] * 1e9:.1f} nA")

    # Trim code after DONE
    bits = np.stack([wave[f"t{bit}"] > half for bit in range(6)])
    code = (bits * (1 << np.arange(6))[:, None]).sum(axis=0)
    late = code[time > done]
    code_changes = int(np.count_nonzero(np.diff(late)))

    # Power after calibration, on the first level
    window = (time > done + 4 * PERIOD) & (time < edges[segment == first][-1])
    if np.count_nonzero(window) < 10:
        raise MeasurementError("the power window after DONE is empty")
    power = -np.trapezoid(wave["ivdd"][window], time[window]) / np.ptp(time[window]) * vdd

    print(f"judged = {int(judged.sum())}")
    print(f"wrong = {int(wrong.sum())}")
    print(f"code_changes = {code_changes}")
    print(f"done_cycles = {done_cycles}")
    print(f"trim_code = {int(late[0])}")
    print(f"power_mw = {power * 1e3:.4f}")
    print(f"settle_cycles = {max(settle)}")
    print(f"recovery_cycles = {max(recovery)}")


if __name__ == "__main__":
    main()
