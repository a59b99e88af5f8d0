* ---------------------------------------------------------------------------
* bs_bias.spice  bias rails NB, PBL and PB, all from IB
* ---------------------------------------------------------------------------

.subckt bs_bias VDD VSS IB NB PB PBL

* NB
XMNB    IB    IB   VSS   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, the sinks copy it
* IB and NB are one net. This always-on device joins the two ports and carries no current.
XMNT    IB    VDD  NB    VSS  sky130_fd_pr__nfet_01v8  w=1 l=0.15 ad=0.29  as=0.29  pd=2.58  ps=2.58  $ minimum length, low resistance

* In the kit's models a string of n NB units carries less than IB/n: four lose 13 %, nineteen
* 16 %. The counts below include that loss and the 150 nA that the source's 5 MOhm takes from IB.

* PBL: three strings of four, 0.65 x IB
XMLA1   PBL   NB   la1   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PBL ratio
XMLA2   la1   NB   la2   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PBL ratio
XMLA3   la2   NB   la3   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PBL ratio
XMLA4   la3   NB   VSS   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PBL ratio

XMLB1   PBL   NB   lb1   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PBL ratio
XMLB2   lb1   NB   lb2   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PBL ratio
XMLB3   lb2   NB   lb3   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PBL ratio
XMLB4   lb3   NB   VSS   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PBL ratio

XMLC1   PBL   NB   lc1   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PBL ratio
XMLC2   lc1   NB   lc2   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PBL ratio
XMLC3   lc2   NB   lc3   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PBL ratio
XMLC4   lc3   NB   VSS   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PBL ratio

* The bleed is drawn as two fingers, which in the kit's models carry more
* than one device of twice the width, so its copy has the same fingers.
XMPL1   PBL   PBL  VDD   VDD  sky130_fd_pr__pfet_01v8  w=3.75 l=6 ad=1.088 as=1.088 pd=8.08 ps=8.08  $ copy of a bleed finger
XMPL2   PBL   PBL  VDD   VDD  sky130_fd_pr__pfet_01v8  w=3.75 l=6 ad=1.088 as=1.088 pd=8.08 ps=8.08  $ copy of a bleed finger

* PB: a string of seventeen into 30 unit copies, about IB / 625
* After a supply ramp only the string pulls PB down, across the gates of these
* copies and the DAC's 64 units, so the unit is small (w=1 l=7, 7 um2): the
* powerup testbench finds it within 0.06 % of its current 20 us after a 1 us
* ramp, where units of 60 um2 still carried 2e-5 of it.
XMU1    PB    NB   u1    VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU2    u1    NB   u2    VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU3    u2    NB   u3    VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU4    u3    NB   u4    VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU5    u4    NB   u5    VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU6    u5    NB   u6    VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU7    u6    NB   u7    VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU8    u7    NB   u8    VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU9    u8    NB   u9    VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU10   u9    NB   u10   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU11   u10   NB   u11   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU12   u11   NB   u12   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU13   u12   NB   u13   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU14   u13   NB   u14   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU15   u14   NB   u15   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU16   u15   NB   u16   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio
XMU17   u16   NB   VSS   VSS  sky130_fd_pr__nfet_01v8  w=2 l=2    ad=0.58  as=0.58  pd=4.58  ps=4.58  $ NB unit, sets the PB ratio

XMP1    PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP2    PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP3    PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP4    PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP5    PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP6    PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP7    PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP8    PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP9    PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP10   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP11   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP12   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP13   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP14   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP15   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP16   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP17   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP18   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP19   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP20   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP21   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP22   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP23   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP24   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP25   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP26   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP27   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP28   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP29   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio
XMP30   PB    PB   VDD   VDD  sky130_fd_pr__pfet_01v8  w=1 l=7    ad=0.29  as=0.29  pd=2.58  ps=2.58  $ DAC unit copy, sets the PB ratio

.ends bs_bias
