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
(``rtl/bs_cal.sv``). The core (two Wilson stages, preamplifier and latch) is
drawn in Magic, and every transistor figure below comes from benches that
simulate the core from its extracted layout (capacitance only), with the trim
DAC, bias and buffers on their schematics, unless the figure says
"schematic".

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
Wilson stages, and TRIM is held at 100000. The copy outputs are 1.2 % wider
than the copy's input diode, so that the copy current stays within 1 % of the
pin current at every corner (bolt-sense: failures, section 12). The copy
mirror's gate must settle before the search starts, so RST_N must stay low for
at least 20 us. The copy current settles to 1 %, and PA - PB to 1 nA, within
9.2 to 10.8 us after PARK rises (testbench ``copy_turnon``, eight mismatch
samples at each of the four corners).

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
correct within the settling cycles of the table in section 4.1, and after an
overload (IIN = 0 or 12 uA) within the recovery cycles. Near the trip point a
continuously clocked comparator follows the sign of its input down to the
decision band of section 4.4.

4. Characteristics
==================

4.1 Corners
-----------

The table below lists figures at the corners of the specification (tt:
1.8 V, 27 C; ss_hot: 1.62 V, 85 C; ss_cold: 1.62 V, -20 C; ff_cold: 1.98 V,
-20 C) without mismatch, from the whole run of section 6. The limits and
worst figures of the specification's rows are in the README, section 2.

==================================================  =========  =========  =========  =========
Quantity                                            tt         ss_hot     ss_cold    ff_cold
==================================================  =========  =========  =========  =========
Trim code after calibration, no mismatch            32         32         32         32
Settling after a step of 3 uA or less, cycles       8          11         9          7
Recovery after an overload, cycles                  12         15         12         9
Power after calibration, mW                         0.2234     0.1895     0.1843     0.2599
Clock-to-output delay, 0.1 uA, 250 MHz, ns          0.798      1.130      1.150      0.587
DAC unit Iu, nA                                     8.55       8.34       8.71       8.78
Trim range, smaller direction, nA                   538.3      525.0      548.2      552.5
Wilson loop phase margin, PARK low, deg             73.3       73.9       73.4       72.7
Wilson loop phase margin, PARK high, deg            70.4       71.7       71.8       69.5
V(AIN), PARK low, V                                 1.030      1.014      1.126      1.040
Drain headroom of PA, V                             0.522      0.337      0.274      0.710
Drain headroom of the DAC units, V                  0.706      0.534      0.436      0.882
Copy settling after PARK rises, worst sample, us    10.13      10.79      9.72       9.39
Transimpedance IIN to LP - LN, kOhm                 197.6      385.7      413.5      120.1
Bandwidth IIN to LP - LN, -3 dB, MHz                18.4       14.6       17.7       22.2
Group delay IIN to LP - LN, low frequency, ns       12.4       15.7       13.2       10.3
==================================================  =========  =========  =========  =========

The drain headroom of PA at ss_cold is 0.27 V, below the 0.4 V that the
architecture's budget gives it. The residual offset at ss_cold is still within
17.5 nA on all eight samples. The settling and recovery figures count the
cycles after a level step up to the last wrong decision. The system testbench
holds each level for 24 cycles and judges only its last eight, and the
project rows settle_cycles and recovery_cycles hold them at 13 and 16.

The bandwidth, group delay and transimpedance come from the ``frontend`` AC
testbench (TRIM at 100000, PARK low), run by ``signoff sim`` on the commit
that carries this datasheet and not part of CI. On the schematic the same
testbench gives 21.3, 17.3, 21.5 and 25.3 MHz and 10.1, 12.6, 10.4 and 8.5 ns
at tt, ss_hot, ss_cold and ff_cold, with the same transimpedance, because the
schematic lists every drawn finger as its own device.

Over eight mismatch samples a corner, the offset before trim spans -163.6 to
521.9 nA, the residual after calibration 0.5 to 19.5 nA, and the copy error
(PA - PB at the first vote) -10.5 to 8.4 nA. The offset before trim scales
with the inverse of the transimpedance, because the latch's mismatch
dominates it, so its widest spread is at ff_cold. There the largest offset,
521.9 nA on sample 5, leaves 4.2 nA of the trim range, the smallest margin of
any row.

4.2 Delay, schematic and extracted
----------------------------------

The table below gives the clock-to-output delay at 0.1 uA and 250 MHz on the
schematic (``signoff sim ... delay --schematic``) and on the extracted core
(the whole run), at every corner.

============  ============  ============  =========
Corner        Schematic     Extracted     Increase
============  ============  ============  =========
tt            0.561 ns      0.798 ns      42 %
ss_hot        0.810 ns      1.130 ns      40 %
ss_cold       0.792 ns      1.150 ns      45 %
ff_cold       0.413 ns      0.587 ns      42 %
============  ============  ============  =========

At 500 MHz the delay at tt is 0.805 ns on the extracted core. The drawn
latch's wiring (4.5 fF on XP and XN, 10.2 fF on LP and LN, 6.4 fF on CK, against
2, 3 and 3 fF estimated on the schematic) accounts for most of the increase.
Scratch runs while the latch was drawn, of its first drawn part alone with
one group of wiring removed at a time at ss_cold, put about 250 ps on the XN
and XP crossing, 170 ps on LP and LN and 90 ps on QP and QN. Their decks were
not kept, and they were not repeated on the final layout, so these shares are
estimates.

4.3 Crossings
-------------

The specification's ranges allow combinations that its four corners do not
cover. The shortest testbench of each block was run at those crossings on the
extracted core by ``make crossings``: ``signoff sim`` of the stability,
noise, trim and delay testbenches on ``signoff/crossings.toml``, which adds
the crossings as three corners (fast-hot-low with low res and cap) to the
whole comparator's configuration and is not part of CI. Its run on the
design of the commit that carries this datasheet gave the figures below.
Slow and cold (ss, -20 C, 1.62 V) is the ``ss_cold`` corner itself and is
judged in every CI run. The table below gives
the figures at the other crossings beside the corners that they are compared
with. PM is the Wilson loop's phase margin in the worse PARK state, noise the
estimate of section 4.5, and the delay is at 0.1 uA and 250 MHz.

=====================================  ========  =========  ========  =========  =========
Crossing                               PM, deg   Noise, nA  Trim, nA  Delay, ns  V(AIN), V
=====================================  ========  =========  ========  =========  =========
ff, 85 C, 1.62 V (fast, hot, low)      70.80     24.80      527.1     0.826      0.931
ss, 85 C, 1.62 V, low res and cap      71.66     22.13      525.0     1.130      1.014
ss_hot (high res and cap)              71.66     22.13      525.0     1.130      1.014
ff, -20 C, 1.98 V, high res and cap    69.47     27.26      552.5     0.587      1.040
ff_cold (low res and cap)              69.47     27.26      552.5     0.587      1.040
=====================================  ========  =========  ========  =========  =========

Every block works at every crossing and every figure meets its row. The
passive corners change no figure, because the design uses no kit resistor or
capacitor. The fast-hot-low crossing gives the smallest trim range of the
fast process, 5 % above its limit, because the DAC unit falls with
temperature. It is kept as the project row trim_range_ff_hot_low on the
``ff_cold`` corner with temperature and supply moved.

4.4 Decision band
-----------------

A continuously clocked comparator whose decisions push the next one the other
way can alternate near its trip point. The ``band`` testbench holds TRIM at
100000 and PARK low, clocks continuously and bisects the smallest static
difference (either sign) at which every one of the last eight of 14 decisions
follows the sign, at a resolution of 0.05 nA. The table below gives it on the
extracted core (``signoff sim``, not part of CI).

==========  ==============  ==============  ===========  ==============
Corner      All low below   All high above  Band         Third-edge trip
==========  ==============  ==============  ===========  ==============
tt          -1.78 nA        -1.33 nA        0.45 nA      -1.46 nA
ss_hot      -6.45 nA        -4.50 nA        1.95 nA      -5.43 nA
ss_cold     -6.45 nA        -5.40 nA        1.05 nA      -6.77 nA
ff_cold     5.25 nA         5.30 nA         0.05 nA      5.48 nA
==========  ==============  ==============  ===========  ==============

Inside the band the decisions alternate or depend on the previous one. The
last column is the trip point that the trip bench finds at the same code
from its third edge after an operating point. It lies within 1.4 nA of the
band's edges at every corner, so the residual that the calibration bench
reports differs by at most that much from the one of continuous operation.

The band is held by kickback on the latch's own inputs: LP - LN sits about
30 uV against the previous decision at ss_cold, while XP, XN, P and Q are
fully reset before each edge. Buffering LP and LN into the latch with ideal
unity sources removed the alternation, buffering VA and VB did not, and a
reset four times stronger did not (schematic runs with the core's former
estimated wire loads, where the band was at most about 0.15 nA). The band is
far below the residual limit, so no change was made for it.

4.5 Noise
---------

Noise is an estimate from ``.noise`` of the stages before the latch (bias,
trim, Wilson pair and preamplifier), integrated from 1 kHz to 1 GHz and
referred to IIN by the low-frequency transimpedance. The specification sets it
on the schematic.

==========  =============  =============
Corner      Schematic      Extracted
==========  =============  =============
tt          32.7 nA rms    24.9 nA rms
ss_hot      28.8 nA rms    22.1 nA rms
==========  =============  =============

The row noise is judged in the configuration on the extracted core. Its
wiring capacitance narrows the front end's bandwidth, so the extracted
estimate is the lower one; the schematic figure also meets both the limit and
the stretch goal.

5. Layout
=========

The core ``bs_core`` is drawn by ``layout/bs_core.tcl`` in Magic from the kit's
device generators. It places two parts side by side, the Wilson pair
(``layout/wilson.tcl``, 137.5 um by 33.4 um) and the preamplifier with the
latch (``layout/latch.tcl``, 61.3 um by 17.5 um), joins them in metal3 and
metal4 and runs the supply rails above and below. The outline is 220.6 um by
40.6 um, 8966.6 um2. The picture below is made by ``make datasheet``.

.. image:: plots/bs_core_layout.png

The matching is drawn as listed below.

- The four Wilson mirror devices (M1 and M2 of both stages, w=20 l=4) form one
  row on the centre line of fingers of w=10 in the order dummy, A1 A2 B1 B2 B2
  B1 A2 A1, dummy.
- The loads and the bleeds of both stages form one PMOS row with dummies, in
  the orders LA LB LB LA (fingers of w=2) and BA BB BB BA (fingers of w=2.5).
- M3 of each stage sits in its own p-well inside a deep n-well, ringed by an
  n-well tie to VDD, with a p-tap on that stage's X, so its body is on its
  source as in the schematic. The replicas ``XMD3`` and ``XMC3`` of
  ``bs_trim`` stay schematic and would each need an island of their own.
- The preamplifier's input pair (units of w=4 l=1), its loads (w=0.5 l=1.2) and
  the latch's input pair (w=1.5 l=0.6) are each drawn as D A B B A D with
  dummies on their supply.
- Stage B is the mirror image of stage A, and VA and VB, LP and LN, XP and XN
  are routed as mirror images. Metal2 shields on VSS run beside the XN and XP
  crossing.

``signoff/core.toml`` signs the core off: zero DRC errors in the kit's KLayout
deck and in Magic's full rules, an LVS match of 70 devices and 9 ports after
parallel fingers are merged, and 497.6 fF of wiring capacitance in the
extraction, with the row core_delay at every corner.

The schematic changed with the drawing in three ways. The core blocks lost
their estimated wire loads. Every drawn finger is now its own device in the
schematic, because fingers of another width sit in other bins of the kit's
models (bolt-sense: failures, section 11), and the bias copy of the bleed has
the bleed's fingers. The latch's input pair went from l=0.3 to l=0.6 and its
cross-coupled NMOS pair from l=0.15 to l=0.3, because on the extracted core the
latch's mismatch took the offset before trim past the trim range on one
sample at ff_cold (701.6 nA against a range of 552 nA).

6. Verification runs
====================

The figures above and in the README come from the whole run of
``signoff run signoff/boltsense.toml -j 8`` and ``signoff run
signoff/core.toml -j 8`` on 8 cores, on the design of the commit that carries
this datasheet. The verdicts were SIGNOFF OPEN (only the rows and parts listed
in ``signoff/pending`` open) and SIGNOFF PASS. Both planted faults were
caught. The figures from ``signoff sim`` runs outside CI are marked so where
they are given.

The table below gives each testbench's CPU time in that run, against the
split of the architecture's budget for the whole CI run, with a line for each
part still to come. Times are taken from the first and last file times of
each run's folder, and every run is one ngspice thread. The parts to come are
estimates.

================  ====  ===========  ============  ==============================
Testbench         Runs  CPU-min      Longest run   Budget split
================  ====  ===========  ============  ==============================
calib             32    83.7         3.2 min       60 CPU-min target (missed)
system            4     39.1         10.2 min      4 x 4 = 16 CPU-min
trim              5     5.1          1.1 min       4 x 2 = 8 CPU-min
delay             5     6.1          1.7 min       with noise and stability
noise             2     0.1          0.0 min
stability         4     0.3          0.1 min
copy_turnon       32    7.6          0.3 min       not in the budget
core delay        4     3.4          0.9 min       core checks, 5 CPU-min
fault, trim       4     about 4                    faults, 30 CPU-min
fault, layout     1     under 0.1
model             none  about 8                    4 x 3 = 12 CPU-min
logic and reset   none  about 1
flow              none  about 6                    6 CPU-min
two more faults   none  about 6                    (faults)
================  ====  ===========  ============  ==============================

The two configurations took 144.3 and 3.6 CPU-min of user time in all
(``time`` of each ``signoff run``). With the parts still to come at the
estimates above the whole CI run comes to about 170 CPU-min, under the
180 CPU-min that a 2-core machine allows. The calibration and system
testbenches run over their split (bolt-sense: failures, section 14).
