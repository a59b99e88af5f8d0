* ---------------------------------------------------------------------------
* bs_latch.spice  StrongARM latch with NAND SR stage
* ---------------------------------------------------------------------------
* QP is high after a rising CLK edge when INP was above INN. The SR stage
* holds the decision while the StrongARM resets, so QP and QN are always
* complementary. XN and XP drive the SR stage through two inverters each:
* the NAND's gate load depends on the held state, and on XN and XP directly
* it made the latch repeat its last decision against 30 mV.

.subckt bs_latch VDD VSS INP INN CLK QP QN

* Clock inverters
XCI1N CKB   CLK   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94   $ as wide as its PMOS: CKB's fall starts each decision
XCI1P CKB   CLK   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
XCI2N CK    CKB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=2.52 l=0.15 ad=0.731 as=0.731 pd=5.62  ps=5.62   $ fan-out 3: drives tail and four resets
XCI2P CK    CKB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=5.04 l=0.15 ad=1.462 as=1.462 pd=10.66 ps=10.66

* StrongARM
XMT   S     CK    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4    l=0.15 ad=1.16  as=1.16  pd=8.58  ps=8.58   $ tail
XM1A  P     INP   S     VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.6  ad=0.435 as=0.435 pd=3.58  ps=3.58   $ 1.8 um2 in two fingers: at 0.9 um2 the latch took the offset before trim past the trim range at ff_cold
XM1B  P     INP   S     VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.6  ad=0.435 as=0.435 pd=3.58  ps=3.58
XM2A  Q     INN   S     VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.6  ad=0.435 as=0.435 pd=3.58  ps=3.58
XM2B  Q     INN   S     VSS   sky130_fd_pr__nfet_01v8_lvt w=1.5  l=0.6  ad=0.435 as=0.435 pd=3.58  ps=3.58
XM3   XN    XP    P     VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58   $ narrow, so XN and XP stay light; l=0.3 for its share of the offset
XM4   XP    XN    Q     VSS   sky130_fd_pr__nfet_01v8     w=1    l=0.3  ad=0.29  as=0.29  pd=2.58  ps=2.58
XM5   XN    XP    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58   $ same width as XM3: the pull-up only restores the high side
XM6   XP    XN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XR1   XN    CK    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58   $ precharge XN and XP in the 0.5 ns low phase at 1 GHz, tt, with 100 ps to spare
XR2   XP    CK    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1.5  l=0.15 ad=0.435 as=0.435 pd=3.58  ps=3.58
XR3   P     CK    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08  ps=2.08   $ half of XR1: P and Q need only reach VDD less a threshold
XR4   Q     CK    VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.75 l=0.15 ad=0.218 as=0.218 pd=2.08  ps=2.08

* Isolating inverters
XBN1N XNB   XN    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42   $ minimum: equal load on XN and XP
XBN1P XNB   XN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94   $ strong pull-up: XNB rises as soon as XN leaves VDD
XBN2N SN    XNB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94   $ strong pull-down sets the SR stage, the weak PMOS only resets
XBN2P SN    XNB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1
XBP1N XPB   XP    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42  ps=1.42
XBP1P XPB   XP    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
XBP2N SP    XPB   VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94  ps=3.94
XBP2P SP    XPB   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1   ps=3.1

* NAND SR stage
XSP1  QP    SN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58   $ set device, the widest that the half's rows hold: each output edge starts here
XSP2  QP    QN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSN1  QP    SN    SA    VSS   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58   $ stack twice the pull-ups' width: a falling output waits on the other NAND
XSN2  SA    QN    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XSP3  QN    SP    VDD   VDD   sky130_fd_pr__pfet_01v8     w=2.5  l=0.15 ad=0.725 as=0.725 pd=5.58  ps=5.58
XSP4  QN    QP    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58
XSN3  QN    SP    SB    VSS   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58
XSN4  SB    QP    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=0.15 ad=0.58  as=0.58  pd=4.58  ps=4.58

.ends bs_latch
