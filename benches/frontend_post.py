# ---------------------------------------------------------------------------
# frontend_post.py  bandwidth and group delay of the front-end bench
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from boltsense.measure import bandwidth, group_delay, read_wrdata  # noqa: E402


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    wave = read_wrdata(folder / "frontend.txt", ["real", "imaginary"])
    response = wave["real"] + 1j * wave["imaginary"]

    # Transimpedance from IIN to LP - LN at the lowest frequency, V/A
    print(f"transimpedance_kohm = {abs(response[0]) / 1e3:.2f}")
    print(f"bandwidth_mhz = {bandwidth(wave['x'], response) / 1e6:.2f}")
    print(f"group_delay_ns = {group_delay(wave['x'], response)[0] * 1e9:.3f}")


if __name__ == "__main__":
    main()
