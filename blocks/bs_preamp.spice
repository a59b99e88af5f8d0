* ---------------------------------------------------------------------------
* bs_preamp.spice  low-gain NMOS preamplifier between Wilson and latch
* ---------------------------------------------------------------------------
* OUTP - OUTN follows INP - INN with a gain near 4. The loads are PMOS in
* triode, gates at VSS, so the outputs sit about 0.2 V below VDD and the
* input pair stays saturated with VA and VB near 1.4 V.

.subckt bs_preamp VDD VSS INP INN OUTP OUTN NB

* Input pair
XMIPA OUTN  INP   S     VSS   sky130_fd_pr__nfet_01v8_lvt w=4    l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 8 um2 in two fingers: pair sigma 2.7 mV, 60 nA at the input
XMIPB OUTN  INP   S     VSS   sky130_fd_pr__nfet_01v8_lvt w=4    l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
XMINA OUTP  INN   S     VSS   sky130_fd_pr__nfet_01v8_lvt w=4    l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
XMINB OUTP  INN   S     VSS   sky130_fd_pr__nfet_01v8_lvt w=4    l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58

* Loads
XMLPA OUTP  VSS   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.5  l=1.2 ad=0.145 as=0.145 pd=1.58   ps=1.58    $ about 25 kOhm at 9 uA in two fingers: gain near 4
XMLPB OUTP  VSS   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.5  l=1.2 ad=0.145 as=0.145 pd=1.58   ps=1.58
XMLNA OUTN  VSS   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.5  l=1.2 ad=0.145 as=0.145 pd=1.58   ps=1.58
XMLNB OUTN  VSS   VDD   VDD   sky130_fd_pr__pfet_01v8     w=0.5  l=1.2 ad=0.145 as=0.145 pd=1.58   ps=1.58

* Tail, three bias units
XMT1  S     NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 6 uA each, 18 uA in all
XMT2  S     NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58
XMT3  S     NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58

.ends bs_preamp
