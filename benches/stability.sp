bolt-sense stability bench: loop gain of the Wilson stage in both PARK states
* ---------------------------------------------------------------------------
* stability.sp  Wilson loop gain from its two-node admittance
* ---------------------------------------------------------------------------

.include ../blocks/boltsense.spice

.param vdd  = 1.8
.param iref = 6u

* ---------------------------------------------------------------------------
* Method
* ---------------------------------------------------------------------------
* The Wilson loop closes through IN and X and cannot be cut without editing
* the cell. A test current goes into IN in one run and into X in the other;
* the post script inverts the measured impedance matrix and takes the return
* ratio y12 y21 / (y11 y22). One circuit has PARK low (the pin and its
* 0.2 pF on AIN), the other PARK high (AIN fed by the copy mirror).

* ---------------------------------------------------------------------------
* Two circuits, PARK low and PARK high
* ---------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vdig  vdig  0  {vdd}
Vlo   lo    0  0
Vhi   hi    0  {vdd}
Xck   lo 0 0 vdig vdig clk  sky130_fd_sc_hd__clkbuf_4

Iin0  0 iin0  {iref}
Rin0  iin0  0 5meg
Cin0  iin0  0 0.2p
Iref0 0 iref0 {iref}
Rrf0  iref0 0 5meg
Crf0  iref0 0 0.2p
Ib0   0 ib0   6u
Rb0   ib0   0 5meg
Cb0   ib0   0 0.2p
Xp0   lo 0 0 vdig vdig park0 sky130_fd_sc_hd__buf_2
Xd0   lo 0 0 vdig vdig low0  sky130_fd_sc_hd__buf_2
Xh0   hi 0 0 vdig vdig high0 sky130_fd_sc_hd__buf_2
XDUT0 vdd 0 iin0 iref0 ib0 clk park0 low0 low0 low0 low0 low0 high0 outp0 outn0 boltsense
Xfp0  clk outp0 0 0 vdig vdig qfp0 sky130_fd_sc_hd__dfxtp_1
Xfn0  clk outn0 0 0 vdig vdig qfn0 sky130_fd_sc_hd__dfxtp_1
Cwp0  outp0 0 10f
Cwn0  outn0 0 10f

Iin1  0 iin1  {iref}
Rin1  iin1  0 5meg
Cin1  iin1  0 0.2p
Iref1 0 iref1 {iref}
Rrf1  iref1 0 5meg
Crf1  iref1 0 0.2p
Ib1   0 ib1   6u
Rb1   ib1   0 5meg
Cb1   ib1   0 0.2p
Xp1   hi 0 0 vdig vdig park1 sky130_fd_sc_hd__buf_2
Xd1   lo 0 0 vdig vdig low1  sky130_fd_sc_hd__buf_2
Xh1   hi 0 0 vdig vdig high1 sky130_fd_sc_hd__buf_2
XDUT1 vdd 0 iin1 iref1 ib1 clk park1 low1 low1 low1 low1 low1 high1 outp1 outn1 boltsense
Xfp1  clk outp1 0 0 vdig vdig qfp1 sky130_fd_sc_hd__dfxtp_1
Xfn1  clk outn1 0 0 vdig vdig qfn1 sky130_fd_sc_hd__dfxtp_1
Cwp1  outp1 0 10f
Cwn1  outn1 0 10f

* Test currents into IN (AIN) and X of the A-side stage
Iti0  0 xdut0.ain         DC 0 AC 1
Itx0  0 xdut0.xcore.xwa.x DC 0 AC 0
Iti1  0 xdut1.ain         DC 0 AC 1
Itx1  0 xdut1.xcore.xwa.x DC 0 AC 0

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
op
echo "ain_park0_v = $&v(xdut0.ain)"
echo "ain_park1_v = $&v(xdut1.ain)"
let pa = abs(@m.xdut1.xtrim.xpa.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut1.xtrim.xpa.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let unit = abs(@m.xdut0.xtrim.xdac.xu5_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut0.xtrim.xdac.xu5_0.msky130_fd_pr__pfet_01v8[vdsat])
echo "pa_headroom_v = $&pa"
echo "dac_headroom_v = $&unit"
ac dec 40 10k 10G
wrdata stability_in.txt vr(xdut0.ain) vi(xdut0.ain) vr(xdut0.xcore.xwa.x) vi(xdut0.xcore.xwa.x) vr(xdut1.ain) vi(xdut1.ain) vr(xdut1.xcore.xwa.x) vi(xdut1.xcore.xwa.x)
alter @iti0[acmag] = 0
alter @iti1[acmag] = 0
alter @itx0[acmag] = 1
alter @itx1[acmag] = 1
ac dec 40 10k 10G
wrdata stability_x.txt vr(xdut0.ain) vi(xdut0.ain) vr(xdut0.xcore.xwa.x) vi(xdut0.xcore.xwa.x) vr(xdut1.ain) vi(xdut1.ain) vr(xdut1.xcore.xwa.x) vi(xdut1.xcore.xwa.x)
.endc
