# ---------------------------------------------------------------------------
# frontend_post.py  bandwidth, group delay and latency of the front end
# ---------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from boltsense.measure import MeasurementError, bandwidth, group_delay, read_wrdata  # noqa: E402

PERIOD = 4e-9
SINE = 5e6


def phase_delay(freq, response, at):
    """Delay of a sine at `at` Hz, from the phase lost since the lowest frequency."""
    freq = np.asarray(freq, dtype=float)
    response = np.asarray(response, dtype=complex)
    if freq.ndim != 1 or response.shape != freq.shape or len(freq) < 2:
        raise MeasurementError("phase delay: frequency and response differ in length")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))) or np.any(response == 0):
        raise MeasurementError("phase delay: zero, NaN or infinite value")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasurementError("phase delay: frequencies not positive and increasing")
    if not freq[0] < at <= freq[-1]:
        raise MeasurementError(f"phase delay: {at} Hz lies outside {freq[0]}..{freq[-1]} Hz")

    phase = np.unwrap(np.angle(response))
    if np.any(np.abs(np.diff(phase)) > math.pi / 2):
        raise MeasurementError("phase delay: phase moves by more than 90 deg between two points")

    # The phase at zero frequency is extrapolated from the two lowest points,
    # so that an inverting response reads the same as a non-inverting one.
    start = phase[0] - (phase[1] - phase[0]) / (freq[1] - freq[0]) * freq[0]
    lag = start - np.interp(math.log(at), np.log(freq), phase)
    return lag / (2 * math.pi * at)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    wave = read_wrdata(folder / "frontend.txt", ["real", "imaginary"])
    freq = wave["x"]
    response = wave["real"] + 1j * wave["imaginary"]

    # Transimpedance from IIN to LP - LN at the lowest frequency, V/A
    low_delay = group_delay(freq, response)[0]
    sine_delay = phase_delay(freq, response, SINE)

    print(f"transimpedance_kohm = {abs(response[0]) / 1e3:.2f}")
    print(f"bandwidth_mhz = {bandwidth(freq, response) / 1e6:.2f}")
    print(f"group_delay_ns = {low_delay * 1e9:.3f}")
    print(f"latency_cycles = {low_delay / PERIOD:.2f}")
    print(f"delay_5mhz_ns = {sine_delay * 1e9:.3f}")
    print(f"latency_5mhz_cycles = {sine_delay / PERIOD:.2f}")


if __name__ == "__main__":
    main()
