* ---------------------------------------------------------------------------
* bs_core.spice  Wilson pair, preamplifier and latch
* ---------------------------------------------------------------------------

.include bs_wilson.spice
.include bs_preamp.spice
.include bs_latch.spice

.subckt bs_core VDD VSS AIN AREF CLK NB PBL QP QN

* The preamplifier takes VB on its positive input: more current into AIN
* pulls VA down, and QP must then rise.
XWA   VDD VSS AIN  VA  PBL NB      bs_wilson
XWB   VDD VSS AREF VB  PBL NB      bs_wilson
XPRE  VDD VSS VB   VA  LP  LN  NB  bs_preamp
XLAT  VDD VSS LP   LN  CLK QP  QN  bs_latch

.ends bs_core
