bolt-sense front-end bench: small-signal response from IIN to the latch input
* ---------------------------------------------------------------------------
* frontend.sp  bandwidth and group delay, IIN to LP - LN
* ---------------------------------------------------------------------------

.include ../blocks/bs_bias.spice
.include ../blocks/bs_trim.spice
.include ../blocks/bs_core.spice
.include ../blocks/bs_buffer.spice

.param vdd  = 1.8
.param iref = 6u

* ---------------------------------------------------------------------------
* Sources: settled inputs, CLK low, TRIM at 100000, PARK low
* ---------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vdig  vdig  0  {vdd}

Iin   0 iin  DC {iref} AC 1
Rin   iin   0    5meg
Cin   iin   0    0.2p
Iref  0 iref {iref}
Rref  iref  0    5meg
Cref  iref  0    0.2p
Ib    0 ib   6u
Rb    ib    0    5meg
Cb    ib    0    0.2p

Vlo   lo    0  0
Vhi   hi    0  {vdd}
Xck   lo 0 0 vdig vdig clk  sky130_fd_sc_hd__clkbuf_4
Xbp   lo 0 0 vdig vdig park sky130_fd_sc_hd__buf_2
Xb0   lo 0 0 vdig vdig t0   sky130_fd_sc_hd__buf_2
Xb1   lo 0 0 vdig vdig t1   sky130_fd_sc_hd__buf_2
Xb2   lo 0 0 vdig vdig t2   sky130_fd_sc_hd__buf_2
Xb3   lo 0 0 vdig vdig t3   sky130_fd_sc_hd__buf_2
Xb4   lo 0 0 vdig vdig t4   sky130_fd_sc_hd__buf_2
Xb5   hi 0 0 vdig vdig t5   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Blocks, wired as in boltsense
* ---------------------------------------------------------------------------
* The blocks sit at the top level so that LP and LN, nets of bs_core itself,
* can still be probed once the core is simulated from its extracted layout.
XBIAS vdd 0 ib nb pb pbl                                      bs_bias
XTRIM vdd 0 iin iref ain aref park t0 t1 t2 t3 t4 t5 nb pb    bs_trim
XCORE vdd 0 ain aref clk nb pbl qp qn                         bs_core
XBUF  vdd 0 qp qn outp outn                                   bs_buffer

* Estimated wire loads of boltsense
CWAIN ain   0  15f
CWARF aref  0  15f
CWNB  nb    0  10f
CWPB  pb    0  10f
CWPBL pbl   0  10f
CWQP  qp    0  3f
CWQN  qn    0  3f

Xfp   clk outp 0 0 vdig vdig qfp sky130_fd_sc_hd__dfxtp_1
Xfn   clk outn 0 0 vdig vdig qfn sky130_fd_sc_hd__dfxtp_1
Cwp   outp  0  10f
Cwn   outn  0  10f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
ac dec 40 1k 10G
wrdata frontend.txt vr(xcore.lp, xcore.ln) vi(xcore.lp, xcore.ln)
.endc
