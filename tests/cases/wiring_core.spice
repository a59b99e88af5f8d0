* bs_core, extracted by Magic
.subckt bs_core VDD VSS AIN AREF CLK NB PBL QP QN
X0 VDD NB AIN VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=2
+ mult=1
Cw0 AIN AREF 7.9215e-16
Cw1 AIN VSS 1.14476e-14
Cw2 CLK VSS 2.5f
.ends
