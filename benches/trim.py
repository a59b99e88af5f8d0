# ---------------------------------------------------------------------------
# trim.py  trim range from trip points at codes 0, 32 and 63
# ---------------------------------------------------------------------------

import sys

from tripbench import TripBench, environment
from boltsense.measure import MeasurementError

# The offset before trim lies anywhere in the trim range
SPAN = 600e-9


def main():
    env = environment()
    bench = TripBench(env, "trip.log")
    try:
        middle = bench.trip(32, 0.0, SPAN)
        trips = {0: bench.trip_from(0, 32, middle), 32: middle, 63: bench.trip_from(63, 32, middle)}
    finally:
        bench.close()

    # trip(c) = offset - (2c - 63) Iu
    unit = (trips[0] - trips[63]) / 126
    offset = trips[32] + unit
    up, down = offset - trips[63], trips[0] - offset

    for code, point in trips.items():
        print(f"trip_code{code}_na = {point * 1e9:.2f}")
    print(f"iu_na = {unit * 1e9:.3f}")
    print(f"range_up_na = {up * 1e9:.2f}")
    print(f"range_down_na = {down * 1e9:.2f}")
    print(f"range_na = {min(up, down) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"trim: {error}")
