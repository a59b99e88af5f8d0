bolt-sense stability bench: loop gain of the Wilson stage in both PARK states
* ---------------------------------------------------------------------------
* stability.sp  Wilson loop gain from its two-node admittance
* ---------------------------------------------------------------------------

.include ../blocks/bs_bias.spice
.include ../blocks/bs_trim.spice
.include ../blocks/bs_core.spice
.include ../blocks/bs_buffer.spice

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
* The blocks of boltsense are placed here with its wire loads, because the
* test current into X must reach a net inside the drawn core: only the
* core's instances in this deck get their probes renamed after extraction.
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
XBIAS0 vdd 0 ib0 nb0 pb0 pbl0 bs_bias
XTRIM0 vdd 0 iin0 iref0 ain0 aref0 park0 low0 low0 low0 low0 low0 high0 nb0 pb0 bs_trim
XCORE0 vdd 0 ain0 aref0 clk nb0 pbl0 qp0 qn0 bs_core
XBUF0  vdd 0 qp0 qn0 outp0 outn0 bs_buffer
Cwa0  ain0  0 15f
Cwr0  aref0 0 15f
Cwnb0 nb0   0 10f
Cwpb0 pb0   0 10f
Cwpl0 pbl0  0 10f
Cwqp0 qp0   0 3f
Cwqn0 qn0   0 3f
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
XBIAS1 vdd 0 ib1 nb1 pb1 pbl1 bs_bias
XTRIM1 vdd 0 iin1 iref1 ain1 aref1 park1 low1 low1 low1 low1 low1 high1 nb1 pb1 bs_trim
XCORE1 vdd 0 ain1 aref1 clk nb1 pbl1 qp1 qn1 bs_core
XBUF1  vdd 0 qp1 qn1 outp1 outn1 bs_buffer
Cwa1  ain1  0 15f
Cwr1  aref1 0 15f
Cwnb1 nb1   0 10f
Cwpb1 pb1   0 10f
Cwpl1 pbl1  0 10f
Cwqp1 qp1   0 3f
Cwqn1 qn1   0 3f
Xfp1  clk outp1 0 0 vdig vdig qfp1 sky130_fd_sc_hd__dfxtp_1
Xfn1  clk outn1 0 0 vdig vdig qfn1 sky130_fd_sc_hd__dfxtp_1
Cwp1  outp1 0 10f
Cwn1  outn1 0 10f

* Test currents into IN (AIN) and X of the A-side stage
Iti0  0 ain0         DC 0 AC 1
Itx0  0 xcore0.xwa.x DC 0 AC 0
Iti1  0 ain1         DC 0 AC 1
Itx1  0 xcore1.xwa.x DC 0 AC 0

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
.control
op
echo "ain_park0_v = $&v(ain0)"
echo "ain_park1_v = $&v(ain1)"
let pa = abs(@m.xtrim1.xpa.xm2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtrim1.xpa.xm2.msky130_fd_pr__pfet_01v8[vdsat])
let unit = abs(@m.xtrim0.xdac.xu5_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xtrim0.xdac.xu5_0.msky130_fd_pr__pfet_01v8[vdsat])
echo "pa_headroom_v = $&pa"
echo "dac_headroom_v = $&unit"
ac dec 40 10k 10G
wrdata stability_in.txt vr(ain0) vi(ain0) vr(xcore0.xwa.x) vi(xcore0.xwa.x) vr(ain1) vi(ain1) vr(xcore1.xwa.x) vi(xcore1.xwa.x)
alter @iti0[acmag] = 0
alter @iti1[acmag] = 0
alter @itx0[acmag] = 1
alter @itx1[acmag] = 1
ac dec 40 10k 10G
wrdata stability_x.txt vr(ain0) vi(ain0) vr(xcore0.xwa.x) vi(xcore0.xwa.x) vr(ain1) vi(ain1) vr(xcore1.xwa.x) vi(xcore1.xwa.x)
.endc
