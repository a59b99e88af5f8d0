* ---------------------------------------------------------------------------
* boltsense.spice  clocked differential current comparator with offset trim
* ---------------------------------------------------------------------------

.include bs_bias.spice
.include bs_trim.spice
.include bs_core.spice
.include bs_buffer.spice

.subckt boltsense VDD VSS IIN IREF IB CLK PARK T0 T1 T2 T3 T4 T5 OUTP OUTN

XBIAS VDD VSS IB NB PB PBL                                     bs_bias
XTRIM VDD VSS IIN IREF AIN AREF PARK T0 T1 T2 T3 T4 T5 NB PB   bs_trim
XCORE VDD VSS AIN AREF CLK NB PBL QP QN                        bs_core
XBUF  VDD VSS QP QN OUTP OUTN                                  bs_buffer

* Estimated wire loads: the trim's outputs run some 100 um to the core
CWAIN AIN   VSS   15f
CWARF AREF  VSS   15f
CWNB  NB    VSS   10f
CWPB  PB    VSS   10f
CWPBL PBL   VSS   10f
CWQP  QP    VSS   3f
CWQN  QN    VSS   3f

.ends boltsense
