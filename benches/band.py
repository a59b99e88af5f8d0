# ---------------------------------------------------------------------------
# band.py  decision memory band under continuous clocking
# ---------------------------------------------------------------------------

import sys

import numpy as np

from tripbench import PERIOD, TripBench, UNIT, environment
from boltsense.measure import MeasurementError, crossings, search_trip

CODE = 32
CYCLES = 14

# The first six decisions are not judged: the clock's kickback first moves the
# Wilson inputs, whose time constant is about 10 ns, off the operating point
SETTLED = 6

# The band is far narrower than a DAC unit, so its edges are bracketed
# closely about the third edge's trip point
TRIP_BRACKET = 16e-9
EDGE_BRACKET = 0.4e-9
BAND_RESOLUTION = 0.05e-9
BAND_STEPS = 12
BAND_WIDENINGS = 4


class ClockedBench(TripBench):
    """The trip bench's circuit, clocked for many cycles on a static input."""

    def decisions(self, difference):
        """OUTP three quarters of a period after each rising CLK edge."""
        self.set(CODE, False, difference)
        self.session.command(f"tran 20p {(CYCLES + 0.5) * PERIOD:.4e}")
        time = self.session.vector("time")
        clock = self.session.vector("clk")
        outp = self.session.vector("outp")
        self.session.command("destroy all")

        edges = crossings(time, clock, self.vdd / 2, "rise")
        edges = edges[edges + 0.75 * PERIOD < time[-1]]
        if len(edges) != CYCLES:
            raise MeasurementError(f"{len(edges)} clock edges, expected {CYCLES}")
        levels = np.interp(edges + 0.75 * PERIOD, time, outp)
        if np.any(np.abs(levels - self.vdd / 2) < 0.4 * self.vdd):
            raise MeasurementError(f"OUTP had not settled on a decision at {difference:.4e} A")
        return levels > self.vdd / 2

    def all_high(self, difference):
        return bool(np.all(self.decisions(difference)[SETTLED:]))

    def not_all_low(self, difference):
        return bool(np.any(self.decisions(difference)[SETTLED:]))


def edge(predicate, centre, half_width):
    """Where a predicate turns true, from a bracket about centre."""
    point, _ = search_trip(predicate, centre - half_width, centre + half_width, BAND_RESOLUTION,
                           BAND_STEPS, BAND_WIDENINGS)
    return point


def main():
    env = environment()
    bench = ClockedBench(env, "band.log")
    try:
        # PARK low steers 32 units to AIN and 31 to AREF, so the trip point
        # lies near -Iu
        third_edge = edge(lambda difference: bench.decide(CODE, difference), -UNIT, TRIP_BRACKET)
        high = edge(bench.all_high, third_edge, EDGE_BRACKET)
        low = edge(bench.not_all_low, third_edge, EDGE_BRACKET)
    finally:
        bench.close()
    if low > high + BAND_RESOLUTION:
        raise MeasurementError(f"steady low up to {low:.4e} A lies above steady high from {high:.4e} A")

    # Edges within the resolution of each other leave no band
    band = max(high - low, 0.0)

    print(f"third_edge_trip_na = {third_edge * 1e9:.2f}")
    print(f"steady_high_na = {high * 1e9:.2f}")
    print(f"steady_low_na = {low * 1e9:.2f}")
    print(f"band_na = {band * 1e9:.2f}")
    print(f"band_above_trip_na = {(high - third_edge) * 1e9:.2f}")
    print(f"band_below_trip_na = {(third_edge - low) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"band: {error}")
