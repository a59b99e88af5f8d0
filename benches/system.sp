bolt-sense system bench: calibration with the logic acting, then decisions
* ---------------------------------------------------------------------------
* system.sp  whole circuit, calibration then judged decisions
* ---------------------------------------------------------------------------

.include ../blocks/boltsense.spice
.include include/bs_cal_cosim.inc

.param vdd      = 1.8
.param period   = 4n
.param iref     = 6u
.param trelease = 20n
.param tfirst   = 520n
.param hold     = {24*period}
.param edge     = 100p

* ---------------------------------------------------------------------------
* Input levels, IIN - IREF in order
* ---------------------------------------------------------------------------
* The first level stays static through calibration, so every decision from
* DONE to the end of that level is judged. Later levels are judged on their
* last 8 decisions.
.param d0  =  0.1u
.param d1  = {-iref}
.param d2  =  0.1u
.param d3  = {12u-iref}
.param d4  = -0.1u
.param d5  =  3u
.param d6  = -0.1u
.param d7  = -3u
.param d8  =  0.1u
.param d9  =  0.5u
.param d10 = -0.5u
.param tend = {tfirst+10*hold}

* ---------------------------------------------------------------------------
* Sources: Norton inputs, clock and reset through kit buffers
* ---------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vdig  vdig  0  {vdd}

Iin   0 nin  PWL(0 {iref+d0}
+ {tfirst}        {iref+d0}  {tfirst+edge}        {iref+d1}
+ {tfirst+hold}   {iref+d1}  {tfirst+hold+edge}   {iref+d2}
+ {tfirst+2*hold} {iref+d2}  {tfirst+2*hold+edge} {iref+d3}
+ {tfirst+3*hold} {iref+d3}  {tfirst+3*hold+edge} {iref+d4}
+ {tfirst+4*hold} {iref+d4}  {tfirst+4*hold+edge} {iref+d5}
+ {tfirst+5*hold} {iref+d5}  {tfirst+5*hold+edge} {iref+d6}
+ {tfirst+6*hold} {iref+d6}  {tfirst+6*hold+edge} {iref+d7}
+ {tfirst+7*hold} {iref+d7}  {tfirst+7*hold+edge} {iref+d8}
+ {tfirst+8*hold} {iref+d8}  {tfirst+8*hold+edge} {iref+d9}
+ {tfirst+9*hold} {iref+d9}  {tfirst+9*hold+edge} {iref+d10})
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

Vclk  clksrc 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Xckb  clksrc 0 0 vdig vdig clk      sky130_fd_sc_hd__clkbuf_4
Vrst  rstsrc 0 PWL(0 0 {trelease} 0 {trelease+edge} {vdd})
Xrsb  rstsrc 0 0 vdig vdig cal_rstn sky130_fd_sc_hd__clkbuf_4
Xcka  clk    0 0 vdig vdig cal_clk  sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Device under test, logic buffers and output loads
* ---------------------------------------------------------------------------
XDUT  vdd 0 iin iref ib clk park t0 t1 t2 t3 t4 t5 outp outn boltsense

* The Verilated model's outputs reach the bridges only 300 ps after time
* zero, so the operating point would see PARK low and the copy mirror off.
* Its reset values are therefore held for the first nanosecond, as after a
* long reset.
Vhold hold 0 PWL(0 {vdd} 1n {vdd} {1n+edge} 0)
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

* The logic reads OUTP through its own input bridge.
Vdec  outp cal_dec 0

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.save v(clk) v(outp) v(cal_rstn) v(cal_done) v(park) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5)
+     i(vdd) i(vmin) i(vmref)
.tran 20p {tend}

.control
run
wrdata system.txt v(clk) v(outp) v(cal_rstn) v(cal_done) v(park) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vdd) i(vmin) i(vmref)
.endc
