bolt-sense delay bench: clock to OUTP on a settled 0.1 uA reversal
* ---------------------------------------------------------------------------
* delay.sp  clock-to-output delay, 0.1 uA overdrive around 6 uA
* ---------------------------------------------------------------------------

.include ../blocks/boltsense.spice

.param vdd      = 1.8
.param fclk_mhz = 250
.param period   = {1u/fclk_mhz}
.param iref     = 6u
.param step     = 0.1u
.param edge     = 100p
.param cycles   = {40*fclk_mhz/250}

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* CLK runs at fclk, then stops high after an edge while the input reverses
* and settles for more than ten time constants. It then falls for half a
* period and rises: that edge must toggle OUTP, and it finds the latch reset
* for exactly the low phase of fclk, as in continuous operation.
.param hold1  = {8.75*period}
.param rev1   = {9*period}
.param meas1  = {(9.5+cycles)*period}
.param hold2  = {meas1+3.25*period}
.param rev2   = {meas1+3.5*period}
.param meas2  = {meas1+(4+cycles)*period}
.param tend   = {meas2+3*period}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vdig  vdig  0  {vdd}

Iin   0 nin  PWL(0 {iref-step} {rev1} {iref-step} {rev1+edge} {iref+step}
+                {rev2} {iref+step} {rev2+edge} {iref-step})
Vmin  nin   iin  0
Rin   iin   0    5meg
Cin   iin   0    0.2p

Iref  0 nref {iref}
Vmref nref  iref 0
Rref  iref  0    5meg
Cref  iref  0    0.2p

Ib    0 ib   6u
Rb    ib    0    5meg
Cb    ib    0    0.2p

Vraw  clkraw 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Bclk  clksrc 0 V = ((time > {hold1} && time < {meas1-0.75*period}) || (time > {hold2} && time < {meas2-0.75*period})) ? {vdd} : v(clkraw)
Xckb  clksrc 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_4

* TRIM held at 100000, PARK low
Vlo   lo    0  0
Vhi   hi    0  {vdd}
Xbp   lo 0 0 vdig vdig park sky130_fd_sc_hd__buf_2
Xb0   lo 0 0 vdig vdig t0   sky130_fd_sc_hd__buf_2
Xb1   lo 0 0 vdig vdig t1   sky130_fd_sc_hd__buf_2
Xb2   lo 0 0 vdig vdig t2   sky130_fd_sc_hd__buf_2
Xb3   lo 0 0 vdig vdig t3   sky130_fd_sc_hd__buf_2
Xb4   lo 0 0 vdig vdig t4   sky130_fd_sc_hd__buf_2
Xb5   hi 0 0 vdig vdig t5   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Device under test and output loads
* ---------------------------------------------------------------------------
XDUT  vdd 0 iin iref ib clk park t0 t1 t2 t3 t4 t5 outp outn boltsense

Xfp   clk outp 0 0 vdig vdig qfp sky130_fd_sc_hd__dfxtp_1
Xfn   clk outn 0 0 vdig vdig qfn sky130_fd_sc_hd__dfxtp_1
Cwp   outp  0  10f
Cwn   outn  0  10f

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The step limit of 20 ps gave delays within 5 ps of a 5 ps limit on the
* extracted core at tt, in 45 % of the CPU time.
.save v(clk) v(outp) v(iin) v(iref) i(vmin) i(vmref)
.tran 5p {tend} 0 20p

.control
run
wrdata delay.txt v(clk) v(outp) v(iin) v(iref) i(vmin) i(vmref)
.endc

