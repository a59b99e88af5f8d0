bolt-sense noise bench: input-referred noise of the stages before the latch
* ---------------------------------------------------------------------------
* noise.sp  .noise of bias, trim, Wilson pair and preamplifier
* ---------------------------------------------------------------------------

.include ../blocks/boltsense.spice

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

XDUT  vdd 0 iin iref ib clk park t0 t1 t2 t3 t4 t5 outp outn boltsense
Xfp   clk outp 0 0 vdig vdig qfp sky130_fd_sc_hd__dfxtp_1
Xfn   clk outn 0 0 vdig vdig qfn sky130_fd_sc_hd__dfxtp_1
Cwp   outp  0  10f
Cwn   outn  0  10f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* KLU has no noise analysis, hence the sparse solver. The summary point
* of the noise analysis leaves each device's integrated noise in noise2.
.options sparse

.control
noise v(xdut.xcore.lp, xdut.xcore.ln) iin dec 20 1k 1G 1
setplot noise2
print all > noise_devices.txt
setplot noise1
wrdata noise.txt onoise_spectrum
ac dec 20 1k 1G
wrdata gain.txt vr(xdut.xcore.lp, xdut.xcore.ln) vi(xdut.xcore.lp, xdut.xcore.ln)
.endc
