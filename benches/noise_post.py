# ---------------------------------------------------------------------------
# noise_post.py  input-referred noise from the noise bench's spectra
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from boltsense.measure import MeasurementError, input_referred_rms, noise_shares, read_wrdata  # noqa: E402

# Blocks by instance path; the core's own blocks come first, and an extracted
# core, which is flat, falls to "core"
BLOCKS = {
    "wilson_a": "xdut.xcore.xwa",
    "wilson_b": "xdut.xcore.xwb",
    "preamp":   "xdut.xcore.xpre",
    "latch":    "xdut.xcore.xlat",
    "core":     "xdut.xcore",
    "trim":     "xdut.xtrim",
    "bias":     "xdut.xbias",
}


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    noise = read_wrdata(folder / "noise.txt", ["density"])
    gain = read_wrdata(folder / "gain.txt", ["real", "imaginary"])

    # Low-frequency transimpedance from IIN to the latch input, V/A
    transimpedance = abs(complex(gain["real"][0], gain["imaginary"][0]))
    current = input_referred_rms(noise["x"], noise["density"], transimpedance, 1e3, 1e9)

    print(f"transimpedance_kohm = {transimpedance / 1e3:.2f}")
    print(f"in_rms_na = {current * 1e9:.3f}")

    # The input-referred noise power splits as the output's does
    try:
        text = (folder / "noise_devices.txt").read_text()
    except OSError as error:
        raise MeasurementError(f"no device noise summary: {error}") from error
    for name, share in noise_shares(text, BLOCKS).items():
        print(f"in_rms_{name}_na = {current * share ** 0.5 * 1e9:.3f}")


if __name__ == "__main__":
    main()
