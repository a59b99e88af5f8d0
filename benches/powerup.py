# ---------------------------------------------------------------------------
# powerup.py  calibration after a power-up from a cold supply
# ---------------------------------------------------------------------------

import os
import re
import sys

import numpy as np

from tripbench import CELLS, DUT, IREF, PERIOD, SOLVER, Session, TripBench, cosim, environment, top_cell
from boltsense.measure import MeasurementError, crossings

RAMP = 1e-6
HOLD = 20e-6
DIFFERENCE = -0.1e-6

# Nearly two DAC steps either way, as in the calibration bench
RESIDUAL_BRACKET = 32e-9

# Clock running shortly before the release, as from a system clock that
# starts with the supply; bs_cal leaves reset on the edges after it
CYCLES_BEFORE_RELEASE = 10

# The run stops as DONE rises, 97 cycles after the release at every corner,
# so the cycles beyond cost nothing unless DONE never rises.
RUN_CYCLES = 128

# The step limit matters only while the clock is stopped, where 20 us take
# some 1300 steps in place of a million at 20 ps. In the clocked part the
# edges' breakpoints and the truncation error hold the steps to 0.1 to 400
# ps. Checked at tt on the design with 60 um2 DAC units only: a power-up run
# held to 20 ps gave the same code (63) and DONE within 0.1 ps, and a
# calibration from a settled supply under this limit the same votes as at
# 20 ps. The residual is always taken from the held trip bench at 20 ps.
STEP_LIMIT = 20e-9

BIAS = {
    "unit": "@m.xdut.xbias.xmp1.msky130_fd_pr__pfet_01v8[id]",
    "bleed": "@m.xdut.xbias.xmpl1.msky130_fd_pr__pfet_01v8[id]",
    "copy": "@m.xdut.xtrim.xpd.xm2.msky130_fd_pr__pfet_01v8[id]",
    "nb": "@m.xdut.xbias.xmnb.msky130_fd_pr__nfet_01v8[id]",
}
PROBES = {
    "clk": "cal_clk", "rstn": "cal_rstn", "done": "cal_done", "park": "park",
    **{f"t{bit}": f"t{bit}" for bit in range(6)},
    **BIAS,
}

# Supplies ramping, inputs already flowing
SOURCES = """
Vdd   vdd   0  PWL(0 0 {ramp} {vdd})
Vdig  vdig  0  PWL(0 0 {ramp} {vdd})
Iin   0 iin  {iref+idiff}
Rin   iin   0  5meg
Cin   iin   0  50f
Iref  0 iref {iref}
Rref  iref  0  5meg
Cref  iref  0  50f
Ib    0 ib   {iref}
Rb    ib    0  5meg
Cb    ib    0  50f

Vclk  clksrc 0 PULSE(0 {vdd} {start} 100p 100p {period/2-100p} {period})
"""

# The model enters its reset state at time zero, so HOLD stays low.
LOGIC = """
Vdec  outp cal_dec 0
Vrst  rstsrc 0 PWL(0 0 {release} 0 {release+100p} {vdd})
Vhold hold 0 0
"""

TIME = re.compile(r"^((?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[kmunpf])?s?$")
SCALES = {None: 1.0, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def ramp_time():
    """The supply ramp, from SIGNOFF_RAMP where a run sets it."""
    text = os.environ.get("SIGNOFF_RAMP", "").strip().lower()
    if not text:
        return RAMP
    match = TIME.match(text)
    if not match:
        raise MeasurementError(f"SIGNOFF_RAMP {text!r} is not a time")
    ramp = float(match.group(1)) * SCALES[match.group(2)]
    if ramp <= 0:
        raise MeasurementError(f"SIGNOFF_RAMP {text!r} is no ramp")
    return ramp


def deck(env, ramp, release):
    # The clock runs from 10 periods before the release, low for its first
    # half period, so the release falls half a period after an edge as in
    # the calibration bench.
    start = release - (CYCLES_BEFORE_RELEASE - 0.5) * PERIOD
    return "\n".join([
        "* bolt-sense power-up bench",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        top_cell(),
        f".param vdd={env['vdd']} period={PERIOD} iref={IREF} idiff={DIFFERENCE}",
        f".param ramp={ramp:.6e} release={release:.6e} start={start:.6e}",
        DUT,
        SOURCES,
        CELLS,
        cosim(),
        LOGIC,
        SOLVER,
        ".end",
    ])


def power_up(env, ramp):
    """Ramp the supplies, release RST_N after the hold and run to DONE; return the waves."""
    release = ramp + HOLD
    with Session(f"{env['dir']}/powerup.log") as session:
        session.load(deck(env, ramp, release))
        session.command("save " + " ".join(PROBES.values()))
        session.command(f"stop when cal_done > {float(env['vdd']) / 2}")
        session.command(f"tran 20p {release + RUN_CYCLES * PERIOD:.4e} 0 {STEP_LIMIT:.4e}")
        return {name: session.vector(vector) for name, vector in (("time", "time"), *PROBES.items())}


def code_at(wave, moment, half):
    return int(sum((np.interp(moment, wave["time"], wave[f"t{bit}"]) > half) << bit for bit in range(6)))


def search(wave, half, name):
    """Release, DONE and the code at DONE of one calibration, which must start from the reset state."""
    release = crossings(wave["time"], wave["rstn"], half, "rise")
    done = crossings(wave["time"], wave["done"], half, "rise")
    if len(release) == 0:
        raise MeasurementError(f"reset was not released in the {name} run")
    if len(done) == 0:
        raise MeasurementError(f"DONE never rose in the {name} run, which ended at {wave['time'][-1] * 1e6:.3f} us")
    release, done = release[0], done[0]
    if np.interp(release, wave["time"], wave["park"]) < half or code_at(wave, release, half) != 32:
        raise MeasurementError(f"the {name} search did not start from the reset state, PARK high and TRIM 100000")
    return release, done, code_at(wave, done, half)


def settled_bias(bench):
    """The bias currents at the operating point in the reset state: PARK high, TRIM 100000."""
    bench.set(32, True, DIFFERENCE)
    bench.session.command("op")
    return {name: float(bench.session.vector(vector)[0]) for name, vector in BIAS.items()}


def nearest_code(code, trip, other, other_trip):
    """The DAC unit, and the code whose trip point lies nearest zero, from the trip points at two codes."""
    # trip(c) = offset - (2c - 63) Iu
    if other == code:
        raise MeasurementError(f"two trip points at the same code {code}")
    unit = (trip - other_trip) / (2 * (other - code))
    if not unit > 0:
        raise MeasurementError(f"the trip points at codes {code} and {other} give a DAC unit of {unit:.3e} A")
    return unit, min(63, max(0, code + round(trip / (2 * unit))))


def bias_errors(at_release, operating):
    """Each bias current's error at the release against the operating point, percent."""
    if set(at_release) != set(operating):
        raise MeasurementError(f"bias currents {sorted(at_release)} at the release, {sorted(operating)} settled")
    errors = {}
    for name, current in operating.items():
        if not abs(current) >= 1e-12:
            raise MeasurementError(f"the {name} bias device carries {current:.3e} A at the operating point")
        errors[name] = abs(at_release[name] / current - 1) * 100
    return errors


def main():
    env = environment()
    half = float(env["vdd"]) / 2
    ramp = ramp_time()
    print(f"ramp_us = {ramp * 1e6:.6g}")

    # Power-up with the logic acting
    wave = power_up(env, ramp)
    release, done, powerup_code = search(wave, half, "power-up")
    edges = crossings(wave["time"], wave["clk"], half, "rise")
    powerup_cycles = int(np.sum((edges > release) & (edges <= done)))
    at_release = {name: float(np.interp(release, wave["time"], wave[name])) for name in BIAS}

    # Settled bias, and trip points at the power-up code and at its
    # neighbour whose trip point lies nearer zero
    bench = TripBench(env, "trip.log")
    try:
        operating = settled_bias(bench)
        residual = bench.trip(powerup_code, 0.0, RESIDUAL_BRACKET)
        neighbour = powerup_code + (-1 if residual < 0 else 1)
        if not 0 <= neighbour <= 63:
            neighbour = powerup_code - (neighbour - powerup_code)
        beside = bench.trip_from(neighbour, powerup_code, residual)
    finally:
        bench.close()

    unit, nearest = nearest_code(powerup_code, residual, neighbour, beside)
    errors = bias_errors(at_release, operating)

    print(f"powerup_code = {powerup_code}")
    print(f"nearest_code = {nearest}")
    print(f"code_step = {abs(powerup_code - nearest)}")
    print(f"powerup_cycles = {powerup_cycles}")
    print(f"residual_na = {abs(residual) * 1e9:.2f}")
    print(f"bias_error_pct = {max(errors.values()):.3f}")
    for name, error in errors.items():
        print(f"bias_{name}_error_pct = {error:.3f}")
        print(f"bias_{name}_release_ua = {at_release[name] * 1e6:.6g}")
        print(f"bias_{name}_settled_ua = {operating[name] * 1e6:.6g}")
    print(f"iu_na = {unit * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"powerup: {error}")
