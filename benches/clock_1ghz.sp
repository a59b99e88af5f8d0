bolt-sense 1 GHz bench: continuous decisions on 0.1 uA reversals, then the delay
* ---------------------------------------------------------------------------
* clock_1ghz.sp  decisions and delay at a continuous 1 GHz clock
* ---------------------------------------------------------------------------

.include ../blocks/boltsense.spice

.param vdd      = 1.8
.param period   = 1n
.param iref     = 6u
.param step     = 0.1u
.param edge     = 100p
.param level    = {16*period}
.param levels   = 24
.param settle   = {160*period}

* ---------------------------------------------------------------------------
* Timing
* ---------------------------------------------------------------------------
* The input reverses every 16 edges for 24 levels while CLK runs. CLK then
* stops high across the next reversal, as in the delay bench, falls for half
* a period after the input has settled and rises: that edge must toggle OUTP.
* A second such edge measures the other direction.
.param rev1   = {levels*level}
.param hold1  = {rev1-0.25*period}
.param meas1  = {rev1+settle+0.5*period}
.param hold2  = {meas1+3.25*period}
.param rev2   = {meas1+3.5*period}
.param meas2  = {rev2+settle+0.5*period}
.param tend   = {meas2+2*period}

* ---------------------------------------------------------------------------
* Sources
* ---------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vdig  vdig  0  {vdd}

* The input is low on even levels and high on odd ones, then low from rev1
* and high from rev2
Vlev  nlev  0  PULSE(-1 1 {level} {edge} {edge} {level-edge} {2*level})
Vlate nlate 0  PWL(0 -1 {rev2} -1 {rev2+edge} 1)
Bsel  nsel  0  V = (time < {rev1+edge}) ? v(nlev) : v(nlate)
Iin   0 nin  {iref}
Gin   0 nin  nsel 0 {step}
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
.save v(clk) v(outp) v(iin) v(iref) i(vmin) i(vmref)
.tran 5p {tend} 0 20p

.control
run
wrdata clock_1ghz.txt v(clk) v(outp) v(iin) v(iref) i(vmin) i(vmref)
.endc
