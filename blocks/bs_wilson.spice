* ---------------------------------------------------------------------------
* bs_wilson.spice  modified Wilson current-to-voltage stage
* ---------------------------------------------------------------------------
* IN sinks the input current, OUT is the load node (VA or VB).
* NB is added beside the architecture's ports, because the level shifter and
* the clamp need NMOS sinks.

.subckt bs_wilson VDD VSS IN OUT PBL NB

* Wilson mirror
XM1A  IN    X     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=10   l=4   ad=2.9   as=2.9   pd=20.58  ps=20.58   $ 80 um2 in two fingers: pair sigma about 75 nA at gm/Id 15
XM1B  IN    X     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=10   l=4   ad=2.9   as=2.9   pd=20.58  ps=20.58
XM2A  X     X     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=10   l=4   ad=2.9   as=2.9   pd=20.58  ps=20.58   $ matched to XM1
XM2B  X     X     VSS   VSS   sky130_fd_pr__nfet_01v8_lvt w=10   l=4   ad=2.9   as=2.9   pd=20.58  ps=20.58
XM3   OUT   IN    X     X     sky130_fd_pr__nfet_01v8_lvt w=8    l=1   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ body at source: keeps IN within two Vgs

* Compensation: the IN pole must dominate X's in both PARK states
XCC   VSS   IN    VSS   VSS   sky130_fd_pr__nfet_01v8     w=8    l=5.5 ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 0.36 pF gate: 64.5 deg at ff_cold, 22 MHz front end at ss_hot

* Load: PMOS diode, level-shifted
XMLA  OUT   G     VDD   VDD   sky130_fd_pr__pfet_01v8     w=3    l=6   ad=0.87  as=0.87  pd=6.58   ps=6.58    $ W/L 0.5 as the first release, 18 um2 a finger; W/L 0.25 could not carry a 12 uA overload at ss
XMLB  OUT   G     VDD   VDD   sky130_fd_pr__pfet_01v8     w=3    l=6   ad=0.87  as=0.87  pd=6.58   ps=6.58
XMF   VDD   OUT   G     VSS   sky130_fd_pr__nfet_01v8     w=8    l=2   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ 16 um2: its Vgs reaches the load current through the load's gm, pair about 20 nA
XMFS  G     NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ W/L of the NB unit for 6 uA, four times its area for the follower's Vgs

* Bleed
XMBA  OUT   PBL   VDD   VDD   sky130_fd_pr__pfet_01v8     w=3.75 l=6   ad=1.088 as=1.088 pd=8.08   ps=8.08    $ 3.8 uA, 0.63 of the branch, in two fingers; 45 um2 for about 30 nA
XMBB  OUT   PBL   VDD   VDD   sky130_fd_pr__pfet_01v8     w=3.75 l=6   ad=1.088 as=1.088 pd=8.08   ps=8.08

* Clamp: replica of the load at 0.3 uA, and a pair that sinks from OUT above it.
* The replica is one device of w=6, the load's area. At l=8 and 0.33 uA
* the load's two fingers carried 1.3 times the current of one device of their
* width together; that was not rerun at l=6. The recovery rows were measured
* with this replica.
XMLR  DR    GR    VDD   VDD   sky130_fd_pr__pfet_01v8     w=6    l=6   ad=1.74  as=1.74  pd=12.58  ps=12.58   $ load's area in one device
XMFR  VDD   DR    GR    VSS   sky130_fd_pr__nfet_01v8     w=8    l=2   ad=2.32  as=2.32  pd=16.58  ps=16.58   $ same as XMF
XMFRS GR    NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ same as XMFS
XMRS  DR    NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.42 l=8   ad=0.122 as=0.122 pd=1.42   ps=1.42    $ about 0.3 uA sets the clamp level
XMC1  OUT   OUT   T     VSS   sky130_fd_pr__nfet_01v8     w=2    l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58    $ takes the tail once OUT passes DR
XMC2  VDD   DR    T     VSS   sky130_fd_pr__nfet_01v8     w=2    l=1   ad=0.58  as=0.58  pd=4.58   ps=4.58
XCDR  VSS   DR    VSS   VSS   sky130_fd_pr__nfet_01v8     w=4    l=4   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 0.13 pF holds DR against kicks through XMC2
XMCT  T     NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 6 uA exceeds the bleed

.ends bs_wilson
