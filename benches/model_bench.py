# ---------------------------------------------------------------------------
# model_bench.py  model parameters at the corner, delay against transistors
# ---------------------------------------------------------------------------

import sys

import numpy as np

from tripbench import environment, top_cell
from boltsense import model
from boltsense.measure import MeasurementError, bandwidth, clock_to_output, input_referred_rms
from boltsense.session import Session, SimulationError

PERIOD = 4e-9
IREF = 6e-6
EDGE = 100e-12
SOURCE_OHMS = 5e6

# Overdrives, each reversed once each way, smallest first. The checked points
# are predicted by the model and never fitted. The fitted points bracket them,
# so that t0 and tau describe the latch below the preamplifier's saturation,
# which starts near 0.5 uA at ss_cold. 0.1 uA gets the delay bench's 40 cycles
# of settling; the others take their overdrive as measured at the edge, where
# 20 cycles (over six time constants) serve.
PREDICTED = 0.1e-6
CHECKED = (0.05e-6, PREDICTED, 0.2e-6)
FITTED = (0.035e-6, 0.3e-6)
SETTLE = {PREDICTED: 40}
SETTLE_OTHERS = 20
RUN_BEFORE = 9
RUN_AFTER = 3

SOURCES = """
Vdd   vdd   0  {vdd}
Vdig  vdig  0  {vdd}
Vmin  nin   iin  0
Rin   iin   0    5meg
Cin   iin   0    0.2p
Vmref nref  iref 0
Rref  iref  0    5meg
Cref  iref  0    0.2p
Ib    0 ib   6u
Rb    ib    0    5meg
Cb    ib    0    0.2p

Vlo   lo    0  0
Vhi   hi    0  {vdd}
Vpk   pk    0  0
Xbp   pk 0 0 vdig vdig park sky130_fd_sc_hd__buf_2
Xb0   lo 0 0 vdig vdig t0   sky130_fd_sc_hd__buf_2
Xb1   lo 0 0 vdig vdig t1   sky130_fd_sc_hd__buf_2
Xb2   lo 0 0 vdig vdig t2   sky130_fd_sc_hd__buf_2
Xb3   lo 0 0 vdig vdig t3   sky130_fd_sc_hd__buf_2
Xb4   lo 0 0 vdig vdig t4   sky130_fd_sc_hd__buf_2
Xb5   hi 0 0 vdig vdig t5   sky130_fd_sc_hd__buf_2

XDUT  vdd 0 iin iref ib clk park t0 t1 t2 t3 t4 t5 outp outn boltsense
Xfp   clk outp 0 0 vdig vdig qfp sky130_fd_sc_hd__dfxtp_1
Xfn   clk outn 0 0 vdig vdig qfn sky130_fd_sc_hd__dfxtp_1
Cwp   outp  0  10f
Cwn   outn  0  10f
"""

# Settled inputs, CLK low, TRIM at 100000, PARK low
SMALL_SIGNAL = """
Iin   0 nin  DC {iref} AC 1
Iref  0 nref {iref}
Xck   lo 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_4
.options sparse
"""

# CLK stopped high after an edge while the input reverses, then low for half
# a period before the timed edge, as in the delay bench
TRANSIENT = """
Iin   0 nin  PWL({input})
Iref  0 nref {iref}
Vraw  clkraw 0 PULSE(0 {vdd} {half} {edge} {edge} {pulse} {period})
Bclk  clksrc 0 V = ({stopped}) ? {vdd} : v(clkraw)
Xckb  clksrc 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_4
.options klu
"""

SAVED = "clk outp iin iref i(vmin) i(vmref) xdut.xcore.lp xdut.xcore.ln"


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

def order():
    """Checked and fitted overdrives, smallest first."""
    return sorted({*CHECKED, *FITTED})


def schedule():
    """Timed edges, the level reached before each, and CLK's stop windows."""
    overdrives = [overdrive for overdrive in order() for _ in range(2)]
    edges, windows = [], []
    previous = (RUN_BEFORE - 3.5) * PERIOD
    for overdrive in overdrives:
        edge = previous + (4 + SETTLE.get(overdrive, SETTLE_OTHERS)) * PERIOD
        windows.append((previous + 3.25 * PERIOD, edge - 0.75 * PERIOD))
        edges.append(edge)
        previous = edge
    signs = [1 if k % 2 == 0 else -1 for k in range(len(overdrives))]
    return overdrives, signs, edges, windows, previous + RUN_AFTER * PERIOD


def input_wave(overdrives, signs, windows):
    points = [(0.0, IREF - overdrives[0])]
    for overdrive, sign, (stop, _) in zip(overdrives, signs, windows):
        reverse = stop + 0.25 * PERIOD
        points += [(reverse, points[-1][1]), (reverse + EDGE, IREF + sign * overdrive)]
    return " ".join(f"{time:.6e} {level:.6e}" for time, level in points)


def deck(env, body):
    return "\n".join([
        "* bolt-sense model bench",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        top_cell(),
        SOURCES.format(vdd=env["vdd"]),
        body,
        ".end",
    ])


# ---------------------------------------------------------------------------
# Block runs
# ---------------------------------------------------------------------------

def small_signal(session, env):
    """Transimpedance and bandwidth from IIN to the latch input, and the input-referred noise."""
    session.load(deck(env, SMALL_SIGNAL.format(iref=IREF)))
    session.command("noise v(xdut.xcore.lp, xdut.xcore.ln) iin dec 20 1k 1G")
    session.command("setplot noise1")
    frequency, density = session.vector("frequency").real, session.vector("onoise_spectrum").real
    session.command("ac dec 20 1k 1G")
    response = session.vector("xdut.xcore.lp") - session.vector("xdut.xcore.ln")
    gain = abs(response[0])
    # The sweep's last point lies a rounding error short of 1 GHz
    if not np.allclose([frequency[0], frequency[-1]], [1e3, 1e9], rtol=1e-9):
        raise MeasurementError(f"the noise sweep ran from {frequency[0]} to {frequency[-1]} Hz")
    noise = input_referred_rms(frequency, density, gain, frequency[0], frequency[-1])
    return gain, bandwidth(session.vector("frequency").real, response), noise


def unit_current(session):
    """Iu from the DAC's bit currents at the operating point, TRIM at 100000."""
    session.command("op")
    units = []
    for bit in range(6):
        cells = [f"@m.xdut.xtrim.xdac.xu{bit}_{k}.msky130_fd_pr__pfet_01v8[id]" for k in range(1 << bit)]
        units += [abs(float(session.vector(cell)[0])) for cell in cells]
    return sum(units) / len(units)


def pin_voltages(session, vdd):
    """V(IIN), V(IREF) and V(IB) with PARK low and high, for the sources' compliance."""
    pins = {}
    for state, level in (("run", 0.0), ("park", vdd)):
        session.command(f"alter vpk dc = {level}")
        session.command("op")
        pins.update({f"{pin}_{state}": float(session.vector(pin)[0]) for pin in ("iin", "iref", "ib")})
    session.command("alter vpk dc = 0")
    return pins


def delays(session, env):
    """Clock-to-OUTP delay and settled overdrive at each timed edge."""
    vdd = float(env["vdd"])
    overdrives, signs, edges, windows, end = schedule()
    stopped = " || ".join(f"(time > {start:.6e} && time < {stop:.6e})" for start, stop in windows)
    body = TRANSIENT.format(input=input_wave(overdrives, signs, windows), iref=IREF, vdd=vdd, half=PERIOD / 2,
                            edge=EDGE, pulse=PERIOD / 2 - EDGE, period=PERIOD, stopped=stopped)
    session.load(deck(env, body))
    session.command(f"save {SAVED}")
    session.command(f"tran 5p {end:.6e} 0 20p")
    wave = {name: session.vector(name).real for name in ("time", "clk", "outp", "iin", "iref", "i(vmin)", "i(vmref)",
                                                          "xdut.xcore.lp", "xdut.xcore.ln")}

    time, half = wave["time"], vdd / 2
    results = []
    for overdrive, sign, edge in zip(overdrives, signs, edges):
        before = np.interp(edge - 0.3 * PERIOD, time, wave["outp"]) > half
        if before != (sign < 0):
            raise MeasurementError(f"OUTP had already moved before the edge at {edge:.3e} s")
        delay = clock_to_output(time, wave["clk"], wave["outp"], half, edge - 0.4 * PERIOD)
        if delay > PERIOD:
            raise MeasurementError(f"OUTP did not follow the edge at {edge:.3e} s within a period")
        after = np.interp(edge + 0.9 * PERIOD, time, wave["outp"]) > half
        if after != (sign > 0):
            raise MeasurementError(f"OUTP crossed after the edge at {edge:.3e} s but did not stay")
        pins = {pin: np.interp(edge, time, wave[f"i(vm{name})"] - wave[pin] / SOURCE_OHMS)
                for pin, name in (("iin", "in"), ("iref", "ref"))}
        imbalance = abs(np.interp(edge, time, wave["xdut.xcore.lp"] - wave["xdut.xcore.ln"]))
        results.append(("rise" if sign > 0 else "fall", overdrive, abs(pins["iin"] - pins["iref"]), delay, imbalance))
    return results


# ---------------------------------------------------------------------------
# Model against the transistors
# ---------------------------------------------------------------------------

def main():
    env = environment()
    vdd = float(env["vdd"])
    swing = vdd / 2

    with Session(f"{env['dir']}/model.log") as session:
        gain, band, noise = small_signal(session, env)
        unit = unit_current(session)
        pins = pin_voltages(session, vdd)
        measured = delays(session, env)

    print(f"gain_kohm = {gain / 1e3:.3f}")
    print(f"frontend_bw_mhz = {band / 1e6:.3f}")
    print(f"noise_rms_na = {noise * 1e9:.3f}")
    print(f"iu_na = {unit * 1e9:.4f}")
    for name, volts in pins.items():
        print(f"pin_{name}_v = {volts:.4f}")

    predicted, transistors, at_predicted = [], [], []
    for direction in ("rise", "fall"):
        runs = [m for m in measured if m[0] == direction]
        fitted = [(settled, delay) for _, nominal, settled, delay, _ in runs if nominal in FITTED]
        t0, tau = model.fit_regeneration([p[0] for p in fitted], [p[1] for p in fitted], gain, swing)
        print(f"t0_{direction}_ps = {t0 * 1e12:.2f}")
        print(f"tau_{direction}_ps = {tau * 1e12:.2f}")

        for _, nominal, settled, delay, imbalance in runs:
            label = f"{direction}_{nominal * 1e9:.0f}na"
            print(f"delay_{label}_ns = {delay * 1e9:.4f}")
            print(f"overdrive_{label}_na = {settled * 1e9:.2f}")
            print(f"imbalance_{label}_mv = {imbalance * 1e3:.2f}")
            if nominal in CHECKED:
                estimate = model.delay(settled, t0, tau, gain, swing)
                print(f"model_{label}_ns = {estimate * 1e9:.4f}")
                print(f"error_{label}_pct = {model.signed_error_pct(estimate, delay):.2f}")
                predicted.append(estimate)
                transistors.append(delay)
                if nominal == PREDICTED:
                    at_predicted.append((estimate, delay))

    print(f"delay_error_pct = {model.largest_error_pct(*zip(*at_predicted)):.2f}")
    print(f"model_span_pct = {model.largest_error_pct(predicted, transistors):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, SimulationError, model.ModelError) as error:
        sys.exit(f"model: {error}")
