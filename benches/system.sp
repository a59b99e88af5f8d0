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

* Level starts. The two overloads and the levels after them last 24 cycles,
* 16 to recover and 8 judged. The small steps last 21 cycles, 13 to settle
* and 8 judged. The run goes on 0.4 cycles past the last level, so that the
* last level's final decision, read 0.75 cycles after its edge, is in it.
.param hold     = {24*period}
.param short    = {21*period}
.param s1       = {tfirst}
.param s2       = {s1+hold}
.param s3       = {s2+hold}
.param s4       = {s3+hold}
.param s5       = {s4+hold}
.param s6       = {s5+short}
.param s7       = {s6+short}
.param s8       = {s7+short}
.param s9       = {s8+short}
.param s10      = {s9+short}
.param tend     = {s10+short+0.4*period}

* ---------------------------------------------------------------------------
* Sources: Norton inputs, clock and reset through kit buffers
* ---------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vdig  vdig  0  {vdd}

Iin   0 nin  PWL(0 {iref+d0}
+ {s1}        {iref+d0}  {s1+edge}        {iref+d1}
+ {s2}        {iref+d1}  {s2+edge}        {iref+d2}
+ {s3}        {iref+d2}  {s3+edge}        {iref+d3}
+ {s4}        {iref+d3}  {s4+edge}        {iref+d4}
+ {s5}        {iref+d4}  {s5+edge}        {iref+d5}
+ {s6}        {iref+d5}  {s6+edge}        {iref+d6}
+ {s7}        {iref+d6}  {s7+edge}        {iref+d7}
+ {s8}        {iref+d7}  {s8+edge}        {iref+d8}
+ {s9}        {iref+d8}  {s9+edge}        {iref+d9}
+ {s10}       {iref+d9}  {s10+edge}       {iref+d10})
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
.tran 20p {tend} 0 20p

* ngspice lowers trtol from 7 to 1 for the whole circuit once any XSPICE
* device is present, which costs about 30 % more time steps. The default is
* restored, as in the benches without the logic, under the same 20 ps limit.
* Device bypass stays off: it saved a fifth of the time, but the calibration
* then ended at code 63 at ff_cold with 5 wrong decisions.
.control
set xtrtol=7
run
wrdata system.txt v(clk) v(outp) v(cal_rstn) v(cal_done) v(park) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) i(vdd) i(vmin) i(vmref)
.endc
