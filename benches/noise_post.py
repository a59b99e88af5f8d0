# ---------------------------------------------------------------------------
# noise_post.py  input-referred noise from the noise bench's spectra
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from boltsense.measure import input_referred_rms, read_wrdata  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    noise = read_wrdata(folder / "noise.txt", ["density"])
    gain = read_wrdata(folder / "gain.txt", ["real", "imaginary"])

    # Low-frequency transimpedance from IIN to the latch input, V/A
    transimpedance = abs(complex(gain["real"][0], gain["imaginary"][0]))
    current = input_referred_rms(noise["x"], noise["density"], transimpedance, 1e3, 1e9)

    print(f"transimpedance_kohm = {transimpedance / 1e3:.2f}")
    print(f"in_rms_na = {current * 1e9:.3f}")


if __name__ == "__main__":
    main()
