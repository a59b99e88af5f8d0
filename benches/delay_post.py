# ---------------------------------------------------------------------------
# delay_post.py  clock-to-output delay of the delay bench
# ---------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from boltsense.measure import MeasurementError, clock_to_output, read_wrdata, worst  # noqa: E402

NAMES = ["clk", "outp", "iin", "iref", "isource_in", "isource_ref"]
SOURCE_OHMS = 5e6


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    period = 1e-6 / float(os.environ["SIGNOFF_FCLK_MHZ"])
    cycles = round(40 * float(os.environ["SIGNOFF_FCLK_MHZ"]) / 250)
    wave = read_wrdata(folder / "delay.txt", NAMES)
    time, half = wave["x"], vdd / 2

    # The two measured edges, as the deck places them
    first = (9.5 + cycles) * period
    second = first + (4 + cycles) * period
    cases = {"rise": first, "fall": second}

    delays, overdrive = {}, {}
    for name, edge in cases.items():
        before = np.interp(edge - 0.3 * period, time, wave["outp"]) > half
        if before != (name == "fall"):
            raise MeasurementError(f"OUTP had already moved before the {name} edge")
        delays[name] = clock_to_output(time, wave["clk"], wave["outp"], half, edge - 0.4 * period)
        if delays[name] > period:
            raise MeasurementError(f"OUTP did not follow the {name} edge within a period")
        after = np.interp(edge + 0.9 * period, time, wave["outp"]) > half
        if after != (name == "rise"):
            raise MeasurementError(f"OUTP crossed after the {name} edge but did not stay")
        pins = {pin: np.interp(edge, time, wave[f"isource_{pin}"] - wave[f"i{pin}"] / SOURCE_OHMS) for pin in ("in", "ref")}
        overdrive[name] = abs(pins["in"] - pins["ref"])

    slower, delay = worst(delays)
    print(f"delay_rise_ns = {delays['rise'] * 1e9:.4f}")
    print(f"delay_fall_ns = {delays['fall'] * 1e9:.4f}")
    print(f"delay_ns = {delay * 1e9:.4f}")
    print(f"overdrive_na = {overdrive[slower] * 1e9:.2f}")


if __name__ == "__main__":
    main()
