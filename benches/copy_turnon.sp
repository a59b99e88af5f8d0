bolt-sense copy turn-on bench: PARK rises with the clock stopped
* ---------------------------------------------------------------------------
* copy_turnon.sp  copy-mirror turn-on after PARK rises
* ---------------------------------------------------------------------------

.include ../blocks/boltsense.spice

.param vdd   = 1.8
.param iref  = 6u
.param edge  = 100p
.param tpark = 10n
.param tend  = 60u

* ---------------------------------------------------------------------------
* Sources: Norton inputs, clock stopped low, PARK rising once
* ---------------------------------------------------------------------------
Vdd   vdd   0  {vdd}
Vdig  vdig  0  {vdd}

Iin   0 iin  {iref}
Rin   iin   0  5meg
Cin   iin   0  0.2p

Iref  0 iref {iref}
Rref  iref  0  5meg
Cref  iref  0  0.2p

Ib    0 ib   6u
Rb    ib    0  5meg
Cb    ib    0  0.2p

Vlo   lo    0  0
Vhi   hi    0  {vdd}
Xckb  lo 0 0 vdig vdig clk sky130_fd_sc_hd__clkbuf_4

* TRIM held at 100000; the operating point has PARK low and the copy off
Vpark parksrc 0 PWL(0 0 {tpark} 0 {tpark+edge} {vdd})
Xbp   parksrc 0 0 vdig vdig park sky130_fd_sc_hd__buf_2
Xb0   lo 0 0 vdig vdig t0   sky130_fd_sc_hd__buf_2
Xb1   lo 0 0 vdig vdig t1   sky130_fd_sc_hd__buf_2
Xb2   lo 0 0 vdig vdig t2   sky130_fd_sc_hd__buf_2
Xb3   lo 0 0 vdig vdig t3   sky130_fd_sc_hd__buf_2
Xb4   lo 0 0 vdig vdig t4   sky130_fd_sc_hd__buf_2
Xb5   hi 0 0 vdig vdig t5   sky130_fd_sc_hd__buf_2

* ---------------------------------------------------------------------------
* Device under test
* ---------------------------------------------------------------------------
XDUT  vdd 0 iin iref ib clk park t0 t1 t2 t3 t4 t5 outp outn boltsense

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The clock is stopped, so a 10 ns step is fine enough for a settling that
* takes microseconds.
.save v(park) v(xdut.xtrim.cg)
+     @m.xdut.xtrim.xpa.xm2.msky130_fd_pr__pfet_01v8[id]
+     @m.xdut.xtrim.xpb.xm2.msky130_fd_pr__pfet_01v8[id]
.tran 10n {tend}

.control
run
wrdata copy_turnon.txt v(park) v(xdut.xtrim.cg) @m.xdut.xtrim.xpa.xm2.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtrim.xpb.xm2.msky130_fd_pr__pfet_01v8[id]
.endc
