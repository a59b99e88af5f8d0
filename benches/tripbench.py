# ---------------------------------------------------------------------------
# tripbench.py  shared circuit and trip-point search of the command benches
# ---------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from boltsense.measure import MeasurementError, bisect_trip  # noqa: E402
from boltsense.session import Session  # noqa: E402

PERIOD = 4e-9
IREF = 6e-6
RELEASE = 20e-9

# The DUT comes first and the kit cells are the same in both forms, so every
# form draws the same mismatch sample from the same seed.
CIRCUIT = """
XDUT  vdd 0 iin iref ib clk park t0 t1 t2 t3 t4 t5 outp outn boltsense

Vdd   vdd   0  {vdd}
Vdig  vdig  0  {vdd}
Iin   0 nin  {iref+idiff}
Vmin  nin   iin  0
Rin   iin   0  5meg
Cin   iin   0  0.2p
Iref  0 nref {iref}
Vmref nref  iref 0
Rref  iref  0  5meg
Cref  iref  0  0.2p
Ib    0 ib   6u
Rb    ib    0  5meg
Cb    ib    0  0.2p

Vclk  clksrc 0 PULSE(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
Xckb  clksrc 0 0 vdig vdig clk      sky130_fd_sc_hd__clkbuf_4
Xrsb  rstsrc 0 0 vdig vdig cal_rstn sky130_fd_sc_hd__clkbuf_4
Xcka  clk    0 0 vdig vdig cal_clk  sky130_fd_sc_hd__buf_2
Xop   cal_park hold 0 0 vdig vdig parkop sky130_fd_sc_hd__or2_1
Xo5   cal_t5   hold 0 0 vdig vdig t5op   sky130_fd_sc_hd__or2_1
Xbp   parkop   0 0 vdig vdig park sky130_fd_sc_hd__buf_2
Xb0   cal_t0   0 0 vdig vdig t0   sky130_fd_sc_hd__buf_2
Xb1   cal_t1   0 0 vdig vdig t1   sky130_fd_sc_hd__buf_2
Xb2   cal_t2   0 0 vdig vdig t2   sky130_fd_sc_hd__buf_2
Xb3   cal_t3   0 0 vdig vdig t3   sky130_fd_sc_hd__buf_2
Xb4   cal_t4   0 0 vdig vdig t4   sky130_fd_sc_hd__buf_2
Xb5   t5op     0 0 vdig vdig t5   sky130_fd_sc_hd__buf_2
Xfp   clk outp 0 0 vdig vdig qfp sky130_fd_sc_hd__dfxtp_1
Xfn   clk outn 0 0 vdig vdig qfn sky130_fd_sc_hd__dfxtp_1
Cwp   outp  0  10f
Cwn   outn  0  10f
"""

# Calibration: the Verilated logic drives PARK and TRIM
LOGIC = """
{cosim}
Vdec  outp cal_dec 0
Vrst  rstsrc 0 PWL(0 0 {release} 0 {release_end} {{vdd}})
Vhold hold 0 PWL(0 {{vdd}} 1n {{vdd}} 1.1n 0)
"""

# Trip points: PARK and TRIM held by sources
HELD = """
.param park=0 c0=0 c1=0 c2=0 c3=0 c4=0 c5=1
Vpark cal_park 0 {vdd*park}
Vc0   cal_t0   0 {vdd*c0}
Vc1   cal_t1   0 {vdd*c1}
Vc2   cal_t2   0 {vdd*c2}
Vc3   cal_t3   0 {vdd*c3}
Vc4   cal_t4   0 {vdd*c4}
Vc5   cal_t5   0 {vdd*c5}
Vrst  rstsrc   0 0
Vhold hold     0 0
"""


def environment():
    """The corner's header and the cells' netlist, as signoff hands them over."""
    try:
        return {name: os.environ[f"SIGNOFF_{name.upper()}"] for name in ("header", "netlist", "dir", "vdd")}
    except KeyError as missing:
        raise MeasurementError(f"{missing} is not set; run this bench through signoff") from None


def top_cell():
    """boltsense itself, whose blocks come from the netlist signoff hands over."""
    text = (ROOT / "blocks" / "boltsense.spice").read_text()
    return re.sub(r"(?im)^\.include.*$", "", text)


def deck(form, env):
    cosim = (ROOT / "benches" / "include" / "bs_cal_cosim.inc").read_text().replace("$ROOT", str(ROOT))
    body = LOGIC.format(cosim=cosim, release=RELEASE, release_end=RELEASE + 100e-12) if form == "logic" else HELD
    return "\n".join([
        f"* bolt-sense {form} bench",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        top_cell(),
        f".param vdd={env['vdd']} period={PERIOD} iref={IREF} idiff=0",
        CIRCUIT,
        body,
        ".end",
    ])


class TripBench:
    """The circuit with PARK and TRIM held, in one ngspice session."""

    def __init__(self, env, log_name):
        self.vdd = float(env["vdd"])
        self.session = Session(Path(env["dir"]) / log_name)
        self.session.load(deck("held", env))

    def set(self, code, park, difference):
        # alterparam takes one parameter a command
        for bit in range(6):
            self.session.command(f"alterparam c{bit}={(code >> bit) & 1}")
        self.session.command(f"alterparam park={int(park)}")
        self.session.command(f"alterparam idiff={difference:.6e}")
        self.session.command("reset")

    def offset_voltage(self, code, park):
        """VA - VB at the operating point, for the check that two decks share a sample."""
        self.set(code, park, 0.0)
        self.session.command("op")
        return float(self.session.vector("xdut.xcore.va")[0] - self.session.vector("xdut.xcore.vb")[0])

    def decide(self, code, difference):
        """OUTP after the third clock edge, all decided on a settled input."""
        # The first edges after the operating point still carry the latch's
        # start-up state, and a 50 ps step moved the trip point by 60 nA
        self.set(code, False, difference)
        self.session.command(f"tran 20p {3.4 * PERIOD:.4e}")
        outp = self.session.value("outp", 3.35 * PERIOD)
        self.session.command("destroy all")
        return outp > self.vdd / 2

    def trip(self, code, span):
        """IIN - IREF where OUTP turns high, to 1 nA in at most 12 steps."""
        point, _ = bisect_trip(lambda difference: self.decide(code, difference), -span, span, 1e-9, 12)
        return point

    def close(self):
        self.session.close()
