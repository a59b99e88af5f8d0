# ---------------------------------------------------------------------------
# stability_post.py  Wilson loop phase margin from the two-node admittance
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from boltsense.measure import MeasurementError, read_wrdata  # noqa: E402

COLUMNS = ["in0_re", "in0_im", "x0_re", "x0_im", "in1_re", "in1_im", "x1_re", "x1_im"]


def complex_wave(wave, name):
    return wave[f"{name}_re"] + 1j * wave[f"{name}_im"]


def loop_gain(into_in, into_x, state):
    """Return ratio -y12 y21 / (y11 y22) of the IN-X loop; unit test currents."""
    z11, z21 = complex_wave(into_in, f"in{state}"), complex_wave(into_in, f"x{state}")
    z12, z22 = complex_wave(into_x, f"in{state}"), complex_wave(into_x, f"x{state}")
    determinant = z11 * z22 - z12 * z21
    y11, y12, y21, y22 = z22 / determinant, -z12 / determinant, -z21 / determinant, z11 / determinant
    return -y12 * y21 / (y11 * y22)


def phase_margin(frequency, gain):
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 30 or abs(gain[0]) < 10:
        raise MeasurementError(f"loop gain at {frequency[0]:.3g} Hz is {abs(gain[0]):.3g} at {phase[0]:.1f} deg, not a large positive value")
    below = np.flatnonzero(abs(gain) < 1)
    if len(below) == 0:
        raise MeasurementError("the loop gain never falls below one")
    index = below[0]
    share = np.log(abs(gain[index - 1])) / (np.log(abs(gain[index - 1])) - np.log(abs(gain[index])))
    crossing = phase[index - 1] + share * (phase[index] - phase[index - 1])
    crossover = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** share
    return 180 + crossing, crossover


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    into_in = read_wrdata(folder / "stability_in.txt", COLUMNS)
    into_x = read_wrdata(folder / "stability_x.txt", COLUMNS)
    frequency = into_in["x"]
    if not np.allclose(frequency, into_x["x"]):
        raise MeasurementError("the two runs have different frequency grids")

    margins = {}
    for state in (0, 1):
        margin, crossover = phase_margin(frequency, loop_gain(into_in, into_x, state))
        margins[state] = margin
        print(f"phase_margin_park{state}_deg = {margin:.2f}")
        print(f"crossover_park{state}_mhz = {crossover / 1e6:.2f}")
    print(f"phase_margin_deg = {min(margins.values()):.2f}")


if __name__ == "__main__":
    main()
