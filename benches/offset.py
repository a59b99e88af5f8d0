# ---------------------------------------------------------------------------
# offset.py  offset before trim from one trip point at code 32
# ---------------------------------------------------------------------------

import sys

from tripbench import UNIT, TripBench, environment
from boltsense.measure import MeasurementError

# The offset before trim lies anywhere in the trim range, and a bracket of
# 2^10 resolutions costs exactly ten steps
SPAN = 512e-9
CODE = 32


def main():
    env = environment()
    bench = TripBench(env, "trip.log")
    try:
        trip = bench.trip(CODE, 0.0, SPAN)
    finally:
        bench.close()

    # trip(c) = offset - (2c - 63) Iu, with the unit at its nominal value
    offset = trip + (2 * CODE - 63) * UNIT
    print(f"trip_code{CODE}_na = {trip * 1e9:.2f}")
    print(f"offset_na = {offset * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"offset: {error}")
