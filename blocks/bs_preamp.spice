* ---------------------------------------------------------------------------
* bs_preamp.spice  low-gain NMOS preamplifier between Wilson and latch
* ---------------------------------------------------------------------------
* OUTP - OUTN follows INP - INN with a gain near 5 at every corner. The loads
* are PMOS in triode whose gate PBP copies a diode at 5.5 uA from NB: each
* side's eight units could carry 11 uA saturated and carry 9 uA, so the
* gain is set by ratios and the outputs sit 0.2 V below VDD. Loads with
* their gates at VSS gave 2.6 at ff_cold and 7.7 at ss_cold.

.subckt bs_preamp VDD VSS INP INN OUTP OUTN NB

* Input pair
XMIPA OUTN  INP   S     VSS   sky130_fd_pr__nfet_01v8_lvt w=4    l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58    $ 8 um2 in two fingers: pair sigma 2.7 mV, 60 nA at the input
XMIPB OUTN  INP   S     VSS   sky130_fd_pr__nfet_01v8_lvt w=4    l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
XMINA OUTP  INN   S     VSS   sky130_fd_pr__nfet_01v8_lvt w=4    l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58
XMINB OUTP  INN   S     VSS   sky130_fd_pr__nfet_01v8_lvt w=4    l=1   ad=1.16  as=1.16  pd=8.58   ps=8.58

* Loads and their gate bias
XMLP1 OUTP  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58    $ 16 um2 a side in eight units: 2.1 mV of pair mismatch, 1.2 mV at the input
XMLP2 OUTP  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLP3 OUTP  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLP4 OUTP  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLP5 OUTP  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLP6 OUTP  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLP7 OUTP  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLP8 OUTP  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLN1 OUTN  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLN2 OUTN  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLN3 OUTN  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLN4 OUTN  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLN5 OUTN  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLN6 OUTN  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLN7 OUTN  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMLN8 OUTN  PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMPD1 PBP   PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58    $ half a side's units at 5.5 uA: the loads run at 0.82 of saturation
XMPD2 PBP   PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMPD3 PBP   PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMPD4 PBP   PBP   VDD   VDD   sky130_fd_pr__pfet_01v8     w=1    l=2    ad=0.29  as=0.29  pd=2.58   ps=2.58
XMPS  PBP   NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=2.2  ad=0.58  as=0.58  pd=4.58   ps=4.58    $ NB unit lengthened to 5.5 uA

* Tail, three bias units
XMT1  S     NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58    $ 6 uA each, 18 uA in all
XMT2  S     NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58
XMT3  S     NB    VSS   VSS   sky130_fd_pr__nfet_01v8     w=2    l=2   ad=0.58  as=0.58  pd=4.58   ps=4.58

.ends bs_preamp
