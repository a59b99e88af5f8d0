.. ---------------------------------------------------------------------------
.. datasheet.rst  bolt-sense comparator datasheet
.. ---------------------------------------------------------------------------

=====================
bolt-sense: datasheet
=====================

1. Description
==============

bolt-sense compares a signal current IIN with a reference current IREF, both
about 6 uA, on each rising edge of CLK, and holds the decision on OUTP and OUTN
until the next edge. OUTP is high when IIN is larger. The input offset is
trimmed at power-up by a 6-bit current DAC under a successive-approximation
search, which ends with DONE asserted and the trim code frozen. It is built on
SKY130 with ``nfet_01v8``, ``nfet_01v8_lvt`` and ``pfet_01v8`` for 1.62 to
1.98 V and -20 to 85 C, clocked at 250 MHz.

The analog part is the subcircuit ``boltsense`` (``blocks/boltsense.spice``);
the calibration logic is the SystemVerilog module ``bs_cal``
(``rtl/bs_cal.sv``). Every figure in this datasheet comes from the schematic
with estimated wire loads. The core is not drawn yet.

2. Ports
========

The ports of ``boltsense`` are listed below in netlist order.

=========  ======  ==========================================================
Port       Dir     Function
=========  ======  ==========================================================
VDD, VSS   supply  1.62 to 1.98 V
IIN        in      signal current, sunk, about 6 uA
IREF       in      reference current, sunk, about 6 uA
IB         in      bias current, sunk, 6 uA
CLK        in      decision clock, rising edge active
PARK       in      from ``bs_cal``: inputs parked on the copy mirror
T0 to T5   in      from ``bs_cal``: trim code
OUTP       out     decision, high when IIN > IREF
OUTN       out     complement of OUTP
=========  ======  ==========================================================

The ports of ``bs_cal`` are listed below.

=========  ======  ==========================================================
Port       Dir     Function
=========  ======  ==========================================================
clk        in      CLK
rst_n      in      reset, active low, asynchronous assertion
dec        in      OUTP
park       out     to PARK, asserted while rst_n is low
done       out     calibration finished, decisions valid
trim[5:0]  out     to T5 to T0, frozen while done is asserted
=========  ======  ==========================================================

3. Operation
============

3.1 Calibration
---------------

PARK is asserted as soon as RST_N falls. IIN is then steered to a dump and
IREF to the input of a copy mirror, whose two matched outputs feed both
Wilson stages, and TRIM is held at 100000. The copy mirror's gate must settle
before the search starts, so RST_N must stay low for at least 20 us. The
copy current settles to 1 %, and PA - PB to 1 nA, within 9.2 to 10.8 us after
PARK rises (testbench ``copy_turnon``, eight mismatch samples at each of the
four corners, schematic).

After the synchronised release of RST_N the search runs from code 100000. A
bit settles for 2, 10, 8, 6, 5 and 4 cycles (bits 5 to 0), then eight
decisions are taken. Five or more decisions for IIN larger clear the trial
bit. PARK falls after the last bit, and DONE rises 10 cycles later, 97 clock
cycles after the release of RST_N. A new reset takes DONE low first.

3.2 Decisions
-------------

OUTP and OUTN are valid only while DONE is asserted. The NAND SR stage holds
each decision for the whole cycle. The input nodes of the Wilson stages settle
slowly against the clock, so a decision is correct only some cycles after an
input step. After a step from a difference of 3 uA or less the decisions are
correct within the settling cycles of the table in section 4, and after an
overload (IIN = 0 or 12 uA) within the recovery cycles.

4. Characteristics
==================

The table below lists figures that the specification does not limit. Limits
and worst figures of the specification's rows are in the README, section 2.

Figures are from the run of section 5, on the schematic, at the corners of
the specification (tt: 1.8 V, 27 C; ss_hot: 1.62 V, 85 C; ss_cold: 1.62 V,
-20 C; ff_cold: 1.98 V, -20 C).

==================================================  =========  =========  =========  =========
Quantity                                            tt         ss_hot     ss_cold    ff_cold
==================================================  =========  =========  =========  =========
Trim code after calibration, no mismatch            31         32         32         31
Settling after a step of 3 uA or less, cycles       9          10         9          7
Recovery after an overload, cycles                  12         14         12         10
Power after calibration, mW                         0.2035     0.1753     0.1707     0.2332
Clock-to-output delay, 0.1 uA, 250 MHz, ns          0.518      0.734      0.718      0.387
DAC unit Iu, nA                                     8.55       8.34       8.71       8.78
Trim range, smaller direction, nA                   538.7      525.1      548.5      553.1
Wilson loop phase margin, PARK low, deg             73.2       73.8       73.4       72.7
Wilson loop phase margin, PARK high, deg            70.1       71.5       71.6       69.3
V(AIN), PARK low, V                                 1.030      1.014      1.126      1.040
Drain headroom of PA, V                             0.524      0.339      0.275      0.711
Drain headroom of the DAC units, V                  0.706      0.535      0.436      0.882
Copy settling after PARK rises, worst sample, us    10.14      10.80      9.75       9.42
Input-referred noise, nA rms (estimate)             29.5       26.2       not run    not run
==================================================  =========  =========  =========  =========

The drain headroom of PA at ss_cold is 0.28 V, below the 0.4 V that the
architecture's budget gives it. The residual offset at ss_cold is still within
17.9 nA on all eight samples. The settling and recovery figures count the
cycles after a level step up to the last wrong decision. The system testbench holds each level for 24
cycles and judges only its last eight.

Over eight mismatch samples a corner, the offset before trim spans -434.6 to
338.6 nA, the residual after calibration 0.9 to 18.5 nA, and the copy error
(PA - PB at the first vote) -11.4 to 10.8 nA.

5. Verification runs
====================

All figures above and in the README come from the whole run of
``signoff run signoff/boltsense.toml -j 8`` that ``.ci/run`` made on a clean
clone of the commit that carries this datasheet. Its verdict was SIGNOFF OPEN
with six failing rows, all listed in ``signoff/pending``.

The times below come from an earlier whole run on 8 cores, of commit da59881,
with the same testbenches except ``copy_turnon``, which then ran once a corner
without mismatch. That run took 17.7 min of wall time and 135 CPU-min. The
``copy_turnon`` line gives its 32 runs with eight samples a corner, from a
later whole run on 7 cores.

The table below gives each testbench's CPU time, against the
split of the architecture's budget for the whole CI run (30 min on 8 cores,
about 170 CPU-min). Times are taken from the first and last file times of
each run's folder, and every run is one ngspice thread.

=============  ====  ===========  ============  ==============================
Testbench      Runs  CPU-min      Longest run   Budget split
=============  ====  ===========  ============  ==============================
calib          32    95.7         3.5 min       32 x 2 = 64 CPU-min
system         4     22.6         5.8 min       4 x 4 = 16 CPU-min
trim           4     6.3          1.6 min       4 x 2 = 8 CPU-min
delay          5     10.4         2.1 min       4 (with noise and stability)
noise          2     0.0          0.0 min
stability      4     0.2          0.1 min
copy_turnon    32    5.1          0.2 min       not in the budget
model          none  not built                  4 x 3 = 12 CPU-min
flow           none  not built                  6 CPU-min
core checks    none  not built                  5 CPU-min
faults         none  not built                  30 CPU-min
=============  ====  ===========  ============  ==============================

The calibration and system testbenches run over their split, by 32 and 6.6
CPU-min. Both run at reltol 1e-4 with a 20 ps step, which the latch's decision
near its trip point needs (bolt-sense: failures, section 9). With the parts
not yet built at their budget, the whole run would come to about 195 CPU-min.
