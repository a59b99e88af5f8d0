# ---------------------------------------------------------------------------
# calib.py  calibration with the logic acting, then trip points
# ---------------------------------------------------------------------------

import sys

import numpy as np

from tripbench import PERIOD, RELEASE, Session, TripBench, deck, environment
from boltsense.measure import MeasurementError, crossings

PROBES = {
    "clk": "cal_clk", "outp": "outp", "rstn": "cal_rstn", "done": "cal_done", "park": "park",
    **{f"t{bit}": f"t{bit}" for bit in range(6)},
    "pa": "@m.xdut.xtrim.xpa.xm2.msky130_fd_pr__pfet_01v8[id]",
    "pb": "@m.xdut.xtrim.xpb.xm2.msky130_fd_pr__pfet_01v8[id]",
    "va": "xdut.xcore.va", "vb": "xdut.xcore.vb",
}
CYCLES = 104
MATCH_VOLTS = 20e-6

# Nearly two DAC steps either way, so every residual within the
# specification's limit lies inside and 6 steps reach 1 nA
RESIDUAL_BRACKET = 32e-9


def calibrate(env):
    """Run the logic against the transistors up to DONE; return the waves."""
    # The run stops as DONE rises. It takes the same steps as a run to the
    # end, because the stop time still sets the step limit.
    with Session(f"{env['dir']}/calibration.log") as session:
        session.load(deck("logic", env))
        session.command("save " + " ".join(PROBES.values()))
        session.command(f"stop when cal_done > {float(env['vdd']) / 2}")
        session.command(f"tran 20p {RELEASE + CYCLES * PERIOD:.4e}")
        return {name: session.vector(vector) for name, vector in (("time", "time"), *PROBES.items())}


def votes_and_copy(wave, half, release):
    """The eight votes before each bit's decision, and PA - PB at the first vote."""
    edges = crossings(wave["time"], wave["clk"], half, "rise")
    edges = edges[edges > release]
    state = sum((wave[f"t{bit}"] > half).astype(int) << bit for bit in range(6)) + 64 * (wave["park"] > half)
    changes = wave["time"][1:][np.diff(state) != 0]
    changes = changes[changes > release + PERIOD]

    # The T buffers switch a few ps apart, so one step of the search shows as
    # several changes of the state
    if len(changes):
        changes = changes[np.insert(np.diff(changes) > PERIOD / 2, 0, True)]
    if len(changes) < 6:
        raise MeasurementError(f"the search made {len(changes)} steps, not 6")

    tallies = []
    for change in changes[:6]:
        deciding = np.flatnonzero(edges < change)[-1]
        sampled = edges[deciding - 7:deciding + 1] - 50e-12
        tallies.append(int(np.sum(np.interp(sampled, wave["time"], wave["outp"]) > half)))

    first_vote = edges[6]
    copy = abs(np.interp(first_vote, wave["time"], wave["pa"])) - abs(np.interp(first_vote, wave["time"], wave["pb"]))
    return tallies, copy


def main():
    env = environment()
    half = float(env["vdd"]) / 2

    # Calibration with the logic acting
    wave = calibrate(env)
    time = wave["time"]
    release = crossings(time, wave["rstn"], half, "rise")
    done = crossings(time, wave["done"], half, "rise")
    if len(release) == 0 or len(done) == 0:
        raise MeasurementError("reset was not released or DONE never rose")
    release, done = release[0], done[0]
    edges = crossings(time, wave["clk"], half, "rise")
    done_cycles = int(np.sum((edges > release) & (edges <= done)))
    code = int(sum((np.interp(done, time, wave[f"t{bit}"]) > half) << bit for bit in range(6)))
    tallies, copy = votes_and_copy(wave, half, release)
    parked_offset = float(wave["va"][0] - wave["vb"][0])

    # Trip points with TRIM held
    bench = TripBench(env, "trip.log")
    try:
        if abs(bench.offset_voltage(32, True) - parked_offset) > MATCH_VOLTS:
            raise MeasurementError("the trip deck drew another mismatch sample than the calibration deck")
        residual = bench.trip(code, 0.0, RESIDUAL_BRACKET)
        end = 0 if code < 32 else 63
        if code != end:
            reference, near = code, residual
            far = bench.trip_from(end, code, residual)
        else:
            reference, far = 32, residual
            near = bench.trip_from(reference, code, residual)
    finally:
        bench.close()

    # Offset before trim, from two codes: trip(c) = offset - (2c - 63) Iu
    unit = (near - far) / (2 * (end - reference))
    offset = near + (2 * reference - 63) * unit
    headroom = -far if end == 63 else far

    print(f"trim_code = {code}")
    for bit, tally in zip(range(5, -1, -1), tallies):
        print(f"votes_bit{bit} = {tally}")
    print(f"copy_na = {copy * 1e9:.3f}")
    print(f"done_cycles = {done_cycles}")
    print(f"iu_na = {unit * 1e9:.3f}")
    print(f"pretrim_na = {offset * 1e9:.2f}")
    print(f"trim_headroom_na = {headroom * 1e9:.2f}")
    print(f"residual_na = {abs(residual) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"calib: {error}")
