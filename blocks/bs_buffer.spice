* ---------------------------------------------------------------------------
* bs_buffer.spice  two-inverter output buffers
* ---------------------------------------------------------------------------

.subckt bs_buffer VDD VSS QP QN OUTP OUTN

* OUTP side
XP1N  BP    QP    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88   $ light load on the SR stage
XP1P  BP    QP    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
XP2N  OUTP  BP    VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18   $ flip-flop input and 10 fF in 60 ps
XP2P  OUTP  BP    VDD   VDD   sky130_fd_pr__pfet_01v8     w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78

* OUTN side
XN1N  BN    QN    VSS   VSS   sky130_fd_pr__nfet_01v8     w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88  ps=1.88
XN1P  BN    QN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
XN2N  OUTN  BN    VSS   VSS   sky130_fd_pr__nfet_01v8     w=1.3  l=0.15 ad=0.377 as=0.377 pd=3.18  ps=3.18
XN2P  OUTN  BN    VDD   VDD   sky130_fd_pr__pfet_01v8     w=2.6  l=0.15 ad=0.754 as=0.754 pd=5.78  ps=5.78

* Estimated wire loads
CWBP  BP    VSS   1f
CWBN  BN    VSS   1f

.ends bs_buffer
