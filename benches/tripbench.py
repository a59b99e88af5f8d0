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
from boltsense.measure import MeasurementError, search_trip  # noqa: E402
from boltsense.session import Session  # noqa: E402

PERIOD = 4e-9
IREF = 6e-6
RELEASE = 20e-9

# Trip search
RESOLUTION = 1e-9
STEPS = 12
WIDENINGS = 3

# Nominal DAC unit and its spread over corners and samples
UNIT = 9.6e-9
UNIT_SPREAD = 0.1

# The third edge rises at 2.5 periods and CLK falls at 3. OUTP is read 1.8 ns
# after the edge (the specification's delay limit), before the costly falling
# edge.
DECIDED = 2.95 * PERIOD
HELD_UNTIL = 3.45 * PERIOD

# The DUT comes first and the kit cells are the same in every form, so every
# form draws the same mismatch sample from the same seed.
DUT = """
XDUT  vdd 0 iin iref ib clk park t0 t1 t2 t3 t4 t5 outp outn boltsense
"""

# Clock, reset and trim buffers, and the flops that load OUTP and OUTN
CELLS = """Xckb  clksrc 0 0 vdig vdig clk      sky130_fd_sc_hd__clkbuf_4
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

CIRCUIT = DUT + """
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
""" + CELLS

# Calibration: the Verilated logic drives PARK and TRIM
LOGIC = """
{cosim}
Vdec  outp cal_dec 0
Vrst  rstsrc 0 PWL(0 0 {release} 0 {release_end} {{vdd}})
Vhold hold 0 PWL(0 {{vdd}} 1n {{vdd}} 1.1n 0)
"""

# Trip points: PARK and TRIM held by sources
HELD = """
Vpark cal_park 0 0
Vc0   cal_t0   0 0
Vc1   cal_t1   0 0
Vc2   cal_t2   0 0
Vc3   cal_t3   0 0
Vc4   cal_t4   0 0
Vc5   cal_t5   0 {vdd}
Vrst  rstsrc   0 0
Vhold hold     0 0
"""

# libngspice starts on Sparse 1.3. KLU gave the same calibration and trip
# decisions for 16 % less CPU.
SOLVER = ".options klu"

# Saving only these vectors takes a tenth off each trip step
SAVED = "outp clk xdut.xcore.va xdut.xcore.vb"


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


def cosim():
    """The calibration logic's d_cosim instance and models."""
    return (ROOT / "benches" / "include" / "bs_cal_cosim.inc").read_text().replace("$ROOT", str(ROOT))


def deck(form, env):
    body = LOGIC.format(cosim=cosim(), release=RELEASE, release_end=RELEASE + 100e-12) if form == "logic" else HELD
    return "\n".join([
        f"* bolt-sense {form} bench",
        f'.include "{env["header"]}"',
        f'.include "{env["netlist"]}"',
        top_cell(),
        f".param vdd={env['vdd']} period={PERIOD} iref={IREF} idiff=0",
        CIRCUIT,
        body,
        SOLVER,
        ".end",
    ])


class TripBench:
    """The circuit with PARK and TRIM held, in one ngspice session."""

    def __init__(self, env, log_name):
        self.vdd = float(env["vdd"])
        self.session = Session(Path(env["dir"]) / log_name)
        self.session.load(deck("held", env))
        self.session.command(f"save {SAVED}")

    def set(self, code, park, difference):
        # The sources are altered in place. alterparam needs a reset, which
        # rebuilds the whole circuit in 0.3 to 0.5 s, and every analysis
        # starts from its own operating point either way.
        for bit in range(6):
            self.session.command(f"alter vc{bit} dc = {self.vdd * ((code >> bit) & 1)}")
        self.session.command(f"alter vpark dc = {self.vdd * int(park)}")
        self.session.command(f"alter iin dc = {IREF + difference:.12e}")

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
        self.session.command(f"tran 20p {DECIDED + 0.01 * PERIOD:.4e}")
        outp = self.session.value("outp", DECIDED)
        self.session.command("destroy all")

        # Within a few nA of the trip point the latch can still be
        # regenerating at DECIDED. The edge is then run again up to the end of
        # the period, where the SR stage holds whatever it decided.
        if abs(outp - self.vdd / 2) < 0.4 * self.vdd:
            self.session.command(f"tran 20p {HELD_UNTIL + 0.01 * PERIOD:.4e}")
            outp = self.session.value("outp", HELD_UNTIL)
            self.session.command("destroy all")
        if abs(outp - self.vdd / 2) < 0.4 * self.vdd:
            raise MeasurementError(f"OUTP at {outp:.3f} V had not settled {HELD_UNTIL - 2.5 * PERIOD:.2e} s "
                                   f"after the third edge, at code {code} and {difference:.4e} A")
        return outp > self.vdd / 2

    def trip(self, code, centre, half_width):
        """IIN - IREF where OUTP turns high, to 1 nA, from a bracket about centre."""
        # The bracket is stretched to a power of two of the resolution, which
        # costs no extra step
        width = RESOLUTION
        while width < 2 * half_width:
            width *= 2
        point, _ = search_trip(lambda difference: self.decide(code, difference),
                               centre - width / 2, centre + width / 2, RESOLUTION, STEPS, WIDENINGS)
        return point

    def trip_from(self, code, known_code, known_trip):
        """The trip point at code, bracketed from another code's by the nominal unit."""
        # trip(c) = offset - (2c - 63) Iu
        shift = 2 * (code - known_code) * UNIT
        return self.trip(code, known_trip - shift, max(UNIT_SPREAD * abs(shift), UNIT))

    def close(self):
        self.session.close()
