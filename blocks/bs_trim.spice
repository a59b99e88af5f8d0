* ---------------------------------------------------------------------------
* bs_trim.spice  six-bit trim DAC, park steering and copy mirror
* ---------------------------------------------------------------------------

.include bs_trim_dac.spice

* ---------------------------------------------------------------------------
* Copy mirror device
* ---------------------------------------------------------------------------

.subckt bs_trim_copy D G VDD w=100
* Two devices in series: W/L 2.5 over 4000 um2 needs l=40, beyond the kit's l=20.
XM1     M     G     VDD   VDD  sky130_fd_pr__pfet_01v8     w={w} l=20 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)} $ 4000 um2 in all: OA-OB sigma 6.6 nA
XM2     D     G     M     VDD  sky130_fd_pr__pfet_01v8     w={w} l=20 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)} $ W/L 2.5: Vsg 1.37 V at ss, -20 C
.ends bs_trim_copy

* ---------------------------------------------------------------------------
* Trim
* ---------------------------------------------------------------------------

.subckt bs_trim VDD VSS IIN IREF AIN AREF PARK T0 T1 T2 T3 T4 T5 NB PB
* Port NB is unused here.

* Wilson input stack sizes: M2 bottom diode, M3 top diode with body at source
.param m2_w = 20  m2_l = 4
.param m3_w = 8   m3_l = 1

* Complements
XIPN    PARKB PARK  VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic inverter
XIPP    PARKB PARK  VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic inverter
XI0N    T0B   T0    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic inverter
XI0P    T0B   T0    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic inverter
XI1N    T1B   T1    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic inverter
XI1P    T1B   T1    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic inverter
XI2N    T2B   T2    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic inverter
XI2P    T2B   T2    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic inverter
XI3N    T3B   T3    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic inverter
XI3P    T3B   T3    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic inverter
XI4N    T4B   T4    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic inverter
XI4P    T4B   T4    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic inverter
XI5N    T5B   T5    VSS   VSS  sky130_fd_pr__nfet_01v8     w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ minimum logic inverter
XI5P    T5B   T5    VDD   VDD  sky130_fd_pr__pfet_01v8     w=1   l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum logic inverter

* DAC and half-step
XDAC    VDD VSS PB AIN AREF DUMP PARK PARKB T0 T1 T2 T3 T4 T5 T0B T1B T2B T3B T4B T5B bs_trim_dac

* Park steering
XSIA    AIN   PARK  IIN   VDD  sky130_fd_pr__pfet_01v8     w=10  l=0.15 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ 6 uA at 13 mV
XSID    DUMP  PARKB IIN   VDD  sky130_fd_pr__pfet_01v8     w=10  l=0.15 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ 6 uA at 13 mV
XSRR    AREF  PARK  IREF  VDD  sky130_fd_pr__pfet_01v8     w=10  l=0.15 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ 6 uA at 13 mV
XSRC    CIN   PARKB IREF  VDD  sky130_fd_pr__pfet_01v8     w=10  l=0.15 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ 6 uA at 13 mV
XSAA    AIN   PARKB OA    VDD  sky130_fd_pr__pfet_01v8     w=10  l=0.15 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ 6 uA at 13 mV
XSAD    DUMP  PARK  OA    VDD  sky130_fd_pr__pfet_01v8     w=10  l=0.15 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ 6 uA at 13 mV
XSBR    AREF  PARKB OB    VDD  sky130_fd_pr__pfet_01v8     w=10  l=0.15 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ 6 uA at 13 mV
XSBD    DUMP  PARK  OB    VDD  sky130_fd_pr__pfet_01v8     w=10  l=0.15 ad=2.90 as=2.90 pd=20.58 ps=20.58 $ 6 uA at 13 mV

* Dump
XMD2    DX    DX    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w={m2_w} l={m2_l} ad={0.29*m2_w} as={0.29*m2_w} pd={2*(m2_w+0.29)} ps={2*(m2_w+0.29)} $ Wilson M2
XMD3    DUMP  DUMP  DX    DX   sky130_fd_pr__nfet_01v8_lvt w={m3_w} l={m3_l} ad={0.29*m3_w} as={0.29*m3_w} pd={2*(m3_w+0.29)} ps={2*(m3_w+0.29)} $ Wilson M3

* Copy input
XMC2    CX    CX    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w={m2_w} l={m2_l} ad={0.29*m2_w} as={0.29*m2_w} pd={2*(m2_w+0.29)} ps={2*(m2_w+0.29)} $ Wilson M2
XMC3    CIN   CIN   CX    CX   sky130_fd_pr__nfet_01v8_lvt w={m3_w} l={m3_l} ad={0.29*m3_w} as={0.29*m3_w} pd={2*(m3_w+0.29)} ps={2*(m3_w+0.29)} $ Wilson M3

* Copy mirror
XMCS    CG    CX    VSS   VSS  sky130_fd_pr__nfet_01v8_lvt w={m2_w} l={m2_l} ad={0.29*m2_w} as={0.29*m2_w} pd={2*(m2_w+0.29)} ps={2*(m2_w+0.29)} $ copies XMC2; 0.25 V Vds at ss, 1.62 V
* The outputs are 1.2 % wider than the input diode. The chain from CIN to OA
* loses 0.3 to 2.2 % over the corners (the lvt copy's low drain voltage, and
* the diode's 0.6 V more source-drain voltage than OA's), and a copy current
* below the pin's moves the load current and with it the input-referred
* offset of the preamplifier and latch between PARK and operation.
XPD     CG    CG    VDD   bs_trim_copy  w=100    $ input diode
XPA     OA    CG    VDD   bs_trim_copy  w=101.2  $ matched to XPB
XPB     OB    CG    VDD   bs_trim_copy  w=101.2  $ matched to XPA

* Estimated wire loads
CPARKB  PARKB VSS   3f
CT0B    T0B   VSS   3f
CT1B    T1B   VSS   3f
CT2B    T2B   VSS   3f
CT3B    T3B   VSS   3f
CT4B    T4B   VSS   3f
CT5B    T5B   VSS   3f
CDUMP   DUMP  VSS   5f
CDX     DX    VSS   2f
CCIN    CIN   VSS   5f
CCX     CX    VSS   2f
CCG     CG    VSS   5f
COA     OA    VSS   5f
COB     OB    VSS   5f

.ends bs_trim
