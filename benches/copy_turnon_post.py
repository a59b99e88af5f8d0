# ---------------------------------------------------------------------------
# copy_turnon_post.py  copy-mirror settling times after PARK rises
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from boltsense.measure import MeasurementError, crossings, read_wrdata  # noqa: E402

NAMES = ["park", "gate", "pa", "pb"]
SHARE = 0.01
ERROR_BAND = 1e-9
LEAST_ON = 1e-6


def settled_at(time, signal, band):
    """Time after which the signal stays within band of its last sample."""
    deviation = np.abs(signal - signal[-1]) - band
    outside = np.flatnonzero(deviation > 0)
    if len(outside) == 0:
        return time[0]
    i = outside[-1]
    return time[i] + (time[i + 1] - time[i]) * deviation[i] / (deviation[i] - deviation[i + 1])


def settling(name, time, signal, band, start):
    # The last sample stands in for the final value, so the band must hold for
    # at least as long as it took to enter it; otherwise the run is too short.
    settled = settled_at(time, signal, band) - start
    if time[-1] - start < 2 * settled:
        raise MeasurementError(f"{name} settles {settled * 1e6:.2f} us after PARK, and the run ends "
                               f"{(time[-1] - start) * 1e6:.2f} us after PARK: too short to confirm it")
    return settled


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    wave = read_wrdata(folder / "copy_turnon.txt", NAMES)
    time = wave["x"]

    # PARK edge
    rises = crossings(time, wave["park"], vdd / 2, "rise")
    if len(rises) != 1:
        raise MeasurementError(f"PARK rose {len(rises)} times, not once")
    start = rises[0]
    after = time >= start
    time = time[after]

    # Copy currents: the kit's pfet reports source-to-drain current as positive id
    copy_a, copy_b = wave["pa"][after], wave["pb"][after]
    current = (copy_a + copy_b) / 2
    error = copy_a - copy_b
    final = current[-1]
    if final < LEAST_ON:
        raise MeasurementError(f"the copy carries {final * 1e6:.3f} uA at the end: it did not turn on")

    current_settle = settling("the copy current", time, current, SHARE * final, start)
    error_settle = settling("PA - PB", time, error, ERROR_BAND, start)

    # The search needs both: the level for the Wilson operating point, and
    # PA - PB, which only a mismatch sample makes other than zero
    print(f"current_settle_us = {current_settle * 1e6:.3f}")
    print(f"copy_error_settle_us = {error_settle * 1e6:.3f}")
    print(f"copy_settle_us = {max(current_settle, error_settle) * 1e6:.3f}")
    print(f"copy_final_ua = {final * 1e6:.4f}")
    print(f"copy_error_final_na = {error[-1] * 1e9:.3f}")


if __name__ == "__main__":
    main()
