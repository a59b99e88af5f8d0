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
1.98 V and -20 to 85 C, clocked at 250 MHz, for the current-mode flash slices
of an ultrasound receive channel (flash LSB about 0.75 uA).

Each input current is sunk by a modified Wilson stage, whose PMOS diode load
is relieved by a constant bleed of 0.63 of the branch current, so the load's
transconductance falls and the transimpedance rises, by the current ratio of
about 2.7 to first order. A low-gain preamplifier, whose triode loads are
biased from a diode copy so that its gain stays near 5 at every corner, keeps
the latch's kickback off the Wilson outputs, and a StrongARM latch with a
NAND SR stage decides. This revision of the core holds the offset's spread
before trim to a quarter of the trim range on 40 samples, and its latch
decides at a continuous 1 GHz clock.

The analog part is the subcircuit ``boltsense`` (``blocks/boltsense.spice``);
the calibration logic is the SystemVerilog module ``bs_cal``
(``rtl/bs_cal.sv``), mapped to ``sky130_fd_sc_hd``. The core (two Wilson
stages, preamplifier and latch) is drawn in Magic, and every transistor
figure below comes from benches that simulate the core from its extracted
layout (capacitance only), with the trim DAC, bias and buffers on their
schematics, unless the figure says "schematic". Figures marked "model" come
from the Python model of section 6.

2. Ports
========

2.1 Analog part
---------------

The ports of ``boltsense`` are listed below in netlist order.

=========  ======  ==========================================================
Port       Dir     Function
=========  ======  ==========================================================
VDD, VSS   supply  1.62 to 1.98 V
IIN        in      signal current, sunk, 0 to 12 uA, about 6 uA at the trip
IREF       in      reference current, sunk, about 6 uA
IB         in      bias current, sunk, 6 uA
CLK        in      decision clock, rising edge active, CMOS levels
PARK       in      from ``bs_cal``: inputs parked on the copy mirror
T0 to T5   in      from ``bs_cal``: trim code
OUTP       out     decision, high when IIN > IREF, rail to rail
OUTN       out     complement of OUTP
=========  ======  ==========================================================

The three current inputs flow into the pins from PMOS sources. The table
below gives the pin voltages with 6 uA on each pin, so that the designer of
those sources knows the compliance they need. The figures are operating
points of the ``model`` testbench (TRIM at 100000) in the whole run of
section 9, with PARK low (decisions) and PARK high (calibration).

==============================  =====  ======  =======  =======
Pin, PARK state                 tt     ss_hot  ss_cold  ff_cold
==============================  =====  ======  =======  =======
VDD, V                          1.80   1.62    1.62     1.98
V(IIN), PARK low, V             1.043  1.025   1.139    1.054
V(IREF), PARK low, V            1.042  1.024   1.139    1.054
V(IIN), PARK high, V            1.045  1.025   1.139    1.058
V(IREF), PARK high, V           1.045  1.025   1.139    1.058
V(IB), V                        0.781  0.784   0.817    0.777
Smallest VDD - V(IIN, IREF), V  0.755  0.595   0.481    0.922
VDD - V(IB), V                  1.019  0.836   0.803    1.203
==============================  =====  ======  =======  =======

A source needs its output transistor in saturation at the pin voltage, so
the smallest drop from VDD above is the headroom that it has, 0.48 V for IIN
and IREF and 0.80 V for IB, both at ss_cold. The pin voltages at other
currents, such as the overloads of section 3.2, were not measured.

2.2 Calibration logic
---------------------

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

PARK is asserted as soon as RST_N falls, without a clock edge. IIN is then
steered to a dump and IREF to the input of a copy mirror, whose two matched
outputs feed both Wilson stages, and TRIM is held at 100000. The copy outputs
are 1.2 % wider than the copy's input diode, so that the copy current stays
within 1 % of the pin current at every corner (bolt-sense: failures, section
12). The copy mirror's gate must settle before the search starts, so RST_N
must stay low for at least 20 us. The copy current settles to 1 %, and PA -
PB to 1 nA, within 9.2 to 10.9 us after PARK rises (testbench
``copy_turnon``, eight mismatch samples at each of the four corners).

The same hold serves a power-up. RST_N must be low while VDD ramps and stay
low for 20 us after VDD reaches its level. After a ramp of 1 us from 0 V, with
IIN, IREF and IB flowing from the start, the DAC unit, bleed, copy and NB
currents lie within 0.06 % of their operating points at the release, and
the search ends on the code nearest the offset with a residual of at most
8.5 nA at the four corners (testbench ``powerup``, section 4). Ramps of
10 ns and 100 us gave the same code and residual at tt (``signoff sim``
outside CI).

After the synchronised release of RST_N the search runs from code 100000. A
bit settles for 2, 10, 8, 6, 5 and 4 cycles (bits 5 to 0), then eight
decisions are taken. Five or more decisions for IIN larger clear the trial
bit, and four or fewer keep it. One DAC unit sits on AREF while PARK is
asserted, so the search ends within one unit of the offset on either side.
PARK falls after the last bit, and DONE rises 10 cycles later, 97 clock
cycles after the release of RST_N.

3.2 Decisions
-------------

OUTP and OUTN are valid only while DONE is asserted. The NAND SR stage holds
each decision for the whole cycle, and the logic samples OUTP on the next
rising edge. The input nodes of the Wilson stages settle slowly against the
clock, so a decision is correct only some cycles after an input step. After a
step from a difference of 3 uA or less the decisions are correct within the
settling cycles of the table in section 5.1, and after an overload (IIN = 0
or 12 uA) within the recovery cycles. Near the trip point a continuously
clocked comparator follows the sign of its input down to the decision band of
section 5.7. Noise makes a decision on a small difference wrong at the rate
of section 5.4.

3.3 Reset
---------

A new reset recalibrates. DONE falls and PARK rises as soon as RST_N falls,
and the trim code returns to 100000. RST_N must again stay low for 20 us,
the same hold as after a power-up (section 3.1).
From power-up the outputs of ``bs_cal`` are known within the reset pulse,
with or without a running clock (section 7).

4. Specification
================

The table below gives each row of the specification with its limit, the
worst figure over the corners that the row names, that corner, and the
netlist that gave it. Stretch rows are marked. Every figure comes from the
whole run of section 9.

.. list-table::
   :header-rows: 1
   :widths: 34 12 20 20 14

   * - Row
     - Limit
     - Worst
     - Corner
     - From
   * - function_tt: wrong decisions after DONE, typical
     - 0
     - 0 of 108
     - tt
     - extracted
   * - function: wrong decisions after DONE for 0.1 uA or more
     - 0
     - 0 of 108
     - every corner
     - extracted
   * - code_frozen: trim code changes after DONE
     - 0
     - 0
     - every corner
     - extracted
   * - power: after calibration, 1.8 V, 27 C, 250 MHz
     - 0.6 mW
     - 0.2494 mW
     - tt
     - extracted
   * - delay: clock to output, 0.1 uA, 250 MHz
     - 1.8 ns
     - 1.009 ns
     - ss_cold
     - extracted
   * - delay_500 (stretch): the same at 500 MHz
     - 0.9 ns
     - 0.648 ns
     - tt
     - extracted
   * - residual_offset: after calibration, noiseless, 8 samples a corner
     - 25 nA
     - 13.5 nA
     - ss_cold, sample 3
     - extracted
   * - pretrim_offset (reported): offset before trim
     - none
     - -189.6 to 145.2 nA
     - ss_cold s4, ff_cold s6
     - extracted
   * - pretrim_in_range: trim range on the offset's side less the offset
     - 0 nA
     - 417.4 nA
     - ss_cold, sample 4
     - extracted
   * - cal_cycles: reset release to DONE
     - 100
     - 97
     - every sample
     - extracted
   * - trim_range: smaller direction
     - 500 nA
     - 586.6 nA
     - ss_hot
     - extracted
   * - noise: 1 kHz to 1 GHz, estimate from .noise
     - 80 nA
     - 23.6 nA (schematic 32.3 nA)
     - tt
     - extracted
   * - noise_40 (stretch)
     - 40 nA
     - 23.6 nA (schematic 32.3 nA)
     - tt
     - extracted
   * - wilson_stability: phase margin, worse PARK state
     - 60 deg
     - 63.0 deg
     - ff_cold
     - extracted
   * - model_delay: model's delay at 0.1 uA against the transistors
     - 20 %
     - 3.32 %
     - ss_cold
     - model against extracted
   * - logic_bench: failed checks around the model
     - 0
     - 0 of 510
     - none (logic)
     - RTL, Icarus
   * - logic_reset: unknown outputs after reset
     - 0
     - 0 of 1900 instants
     - none (logic)
     - RTL, Icarus
   * - flow_violations: routing, DRC and antenna
     - 0
     - 0
     - flow's own
     - routed
   * - flow_slack_slow: worst setup and hold slack, 5 % derate
     - 0 ns
     - 0.164 ns (hold)
     - ss, 100 C, 1.60 V
     - routed, extracted
   * - flow_slack_fast: worst setup and hold slack, 5 % derate
     - 0 ns
     - 0.093 ns (hold)
     - ff, -40 C, 1.95 V
     - routed, extracted
   * - core_delay (core sign-off): delay on the drawn core
     - 1.8 ns
     - 1.008 ns
     - ss_cold
     - extracted
   * - copy_turn_on (project row): copy settling after PARK rises
     - 20 us
     - 10.86 us
     - ss_hot, sample 3
     - extracted
   * - trim_range_ff_hot_low (project row): ff, 85 C, 1.62 V
     - 500 nA
     - 589.5 nA
     - ff_cold at 85 C, 1.62 V
     - extracted
   * - powerup_code_step (project row): code after a power-up against the
       code nearest the offset
     - 1
     - 0
     - every corner
     - extracted
   * - powerup_residual (project row): residual at that code
     - 25 nA
     - 8.5 nA
     - ss_cold
     - extracted
   * - powerup_bias (project row): bias currents at the release after a
       power-up
     - 1 %
     - 0.059 %
     - ff_cold
     - extracted
   * - settle_cycles (project row): after a step of 3 uA or less
     - 13
     - 9
     - ss_hot
     - extracted
   * - recovery_cycles (project row): after an overload
     - 16
     - 10
     - ss_hot
     - extracted
   * - offset_sigma_tt (project row): spread before trim, 40 samples
     - 150 nA
     - 130.2 nA
     - tt
     - extracted
   * - offset_sigma_ff_cold (project row): the same at ff_cold
     - 154 nA
     - 147.3 nA
     - ff_cold
     - extracted
   * - model_span (project row): model's delay at 0.05 to 0.2 uA
     - 10 %
     - 3.32 %
     - ss_cold
     - model against extracted
   * - noise_20 (project row, stretch)
     - 20 nA
     - 23.6 nA, not reached
     - tt
     - extracted
   * - clock_1ghz (project row): wrong decisions at 1 GHz
     - 0
     - 0 of 48
     - tt
     - extracted
   * - clock_1ghz_judged (project row): decisions judged at 1 GHz
     - 48
     - 48
     - tt
     - extracted
   * - delay_1ghz (project row, stretch): delay at 1 GHz
     - 0.87 ns
     - 0.658 ns
     - tt
     - extracted

Every binding row is met. The stretch row noise_20 is not reached. The
smallest margins are those of offset_sigma_ff_cold and offset_sigma_tt (4
and 13 % below their limits), and the revision's goal of a spread of a 4.5th
of the range is missed at ff_cold (a 4.2nd).


5. Characteristics
==================

5.1 Corners
-----------

The table below lists figures at the corners of the specification (tt:
1.8 V, 27 C; ss_hot: 1.62 V, 85 C; ss_cold: 1.62 V, -20 C; ff_cold: 1.98 V,
-20 C) without mismatch, from the whole run of section 9. The limits and
worst figures of the specification's rows are in section 4.

==================================================  =========  =========  =========  =========
Quantity                                            tt         ss_hot     ss_cold    ff_cold
==================================================  =========  =========  =========  =========
Trim code after calibration, no mismatch            32         32         32         32
Settling after a step of 3 uA or less, cycles       7          9          8          6
Recovery after an overload, cycles                  9          10         8          7
Power after calibration, mW                         0.2494     0.2147     0.2135     0.2879
Clock-to-output delay, 0.1 uA, 250 MHz, ns          0.636      0.924      1.009      0.457
DAC unit Iu, nA                                     9.57       9.32       9.69       9.81
Trim range, smaller direction, nA                   602.3      586.6      610.2      617.5
Wilson loop phase margin, PARK low, deg             68.9       69.6       68.8       68.2
Wilson loop phase margin, PARK high, deg            64.2       66.0       66.1       63.0
V(AIN), PARK low, V                                 1.032      1.016      1.128      1.041
Drain headroom of PA, V                             0.521      0.336      0.272      0.709
Drain headroom of the DAC units, V                  0.702      0.530      0.432      0.879
Copy settling after PARK rises, worst sample, us    10.20      10.86      9.80       9.47
Transimpedance IIN to LP - LN, kOhm                 292.6      345.9      287.0      244.0
Bandwidth IIN to LP - LN, -3 dB, MHz                28.5       23.8       29.2       33.9
Group delay IIN to LP - LN, low frequency, ns       10.3       12.3       10.1       8.6
==================================================  =========  =========  =========  =========

The last three lines come from the ``frontend`` testbench (``signoff sim``
outside CI, on the design of this datasheet), which no row uses. The
front end's bandwidth is 23.8 MHz at its worst corner, against 14.6 MHz in
the first release.

The drain headroom of PA at ss_cold is 0.27 V, below the 0.4 V that the
architecture's budget gives it. The residual offset at ss_cold is still within
13.5 nA on all eight samples. The settling and recovery figures count the
cycles after a level step up to the last wrong decision. The system testbench
holds the two overloads and the levels after them for 24 cycles and the other
levels for 21, and judges the last eight decisions of each, so a level leaves
16 cycles to recover or 13 to settle before its judged eight, which are the
limits of the project rows recovery_cycles and settle_cycles.

Over eight mismatch samples a corner, the offset before trim spans -189.6 to
145.2 nA, the residual after calibration 0.5 to 13.5 nA, and the copy error
(PA - PB at the first vote) -6.2 to 5.5 nA. The smallest margin of the offset
to the trim range is 417.4 nA (ss_cold, sample 4).

5.2 Delay
---------

The table below gives the clock-to-output delay at 0.1 uA and 250 MHz on the
schematic (``signoff sim ... delay --schematic``) and on the extracted core
(the whole run of section 9), at every corner.

============  ============  ============  =========
Corner        Schematic     Extracted     Increase
============  ============  ============  =========
tt            0.441 ns      0.636 ns      44 %
ss_hot        0.640 ns      0.924 ns      44 %
ss_cold       0.640 ns      1.009 ns      58 %
ff_cold       0.321 ns      0.457 ns      42 %
============  ============  ============  =========

At 500 MHz the delay at tt is 0.648 ns on the extracted core. Removing one group
of extracted capacitance at a time at ss_cold (``signoff sim`` runs outside
CI, on the latch as redrawn) saves 179 ps for XN and XP (8.7 fF), 100 ps for
the SR stage and its inverters (16.4 fF) and 31 ps for CK (8.3 fF). Removing
LP and LN (19.2 fF) saves nothing, and removing P, Q and S slows the decision
by 12 ps. The wiring's delay therefore lies on XN, XP and the output chain,
which the latch's resets, skewed isolating inverters and wider NAND stage
shorten.

The extraction gives the same wiring at every corner, because a corner's res
and cap keys select only the kit's resistor and capacitor models, which the
design does not use. ``make wiring`` scales every wiring capacitor of the
extracted core by factors of the kit's high-capacitance corner
(``combined/rescap/res_high__cap_high__lin.spice``): 1.347, the factor on the
finger capacitors' capacitance to substrate, and 1.62, metal3 over metal2,
the largest for any layer that the core draws. It then runs the delay
testbench at ss_cold. On the design of this datasheet the delay was 1.008 ns as extracted,
1.126 ns at 1.347 and 1.235 ns at 1.62, against a limit of 1.8 ns (outside
CI).

The ``clock_1ghz`` testbench clocks the comparator continuously at 1 GHz
(TRIM at 100000, PARK low). The input reverses between +0.1 and -0.1 uA about
IREF every 16 edges, and the last 4 edges of each of 12 levels are judged,
because at 1 GHz the latch kicks LP - LN by 4 to 5 mV against its previous
decision and decisions follow a reversal only from its 10th to 12th edge. On
the extracted core at tt the whole run gives no wrong decision of 48 and a delay of 0.658 ns on a settled 0.1 uA
reversal (0.582 ns rising). The comparator of the
reference paper on the modified Wilson stage gives 0.87 ns at 1 GHz.

The picture below gives the delay against the settled overdrive on the
extracted core, from the ``model`` testbench of the whole run, for the
slower direction of OUTP at each corner. The dots are the fit points of the
model, the squares the transistors at 0.1 uA, and the lines the model of
section 6 (``make records``).

.. image:: plots/delay_overdrive.png

5.3 Offset and trim
-------------------

The trim moves the trip point by 2 Iu a code, from +63 Iu at code 0 to
-63 Iu at code 63. The picture below gives the trip points that the ``trim``
testbench bisected on the extracted core at codes 0, 32 and 63 in the whole
run, with the straight line through them, at each corner.

.. image:: plots/trim_transfer.png

The offset before trim comes mostly from the Wilson stages. The table below
gives its sigma with the mismatch left on one device group at a time and off
everywhere else (``make contributions``, on the schematic, 24 samples of
seeds 20001 to 20024 at each corner, outside CI), for the first release
(commit afbf7d6) and this revision. The front-end groups are found where the
preamplifier's outputs balance with the latch reset, the latch by trip
points at code 32. The revision's preamplifier loads come from a second run
of the same script with ``--groups preamp_load``. The root sum of squares
leaves out the groups' interaction, and 24 samples give each sigma within
about 15 %.

=================  =================  =================  =================  =================
Device group       First, tt          First, ff_cold     Revision, tt       Revision, ff_cold
=================  =================  =================  =================  =================
Wilson mirror      122.3              135.7              132.3              146.4
M3 (cascode)       1.5                1.6                1.4                1.5
Load               29.0               31.8               24.9               27.5
Follower           52.7               58.9               18.4               20.8
Follower's sink    33.0               36.2               8.3                9.5
Bleed              55.4               61.7               30.0               33.7
Clamp              28.8               46.8               20.0               33.1
Preamp input pair  52.7               64.1               42.6               52.3
Preamp loads       7.7                7.4                8.0                9.8
Trim and bias      0.9                1.1                0.9                1.1
Latch              50.3               95.6               13.8               16.6
Root sum, nA       170.1              208.6              148.0              167.5
=================  =================  =================  =================  =================

The Wilson mirror (M1 and M2 of both stages, 80 um2 a device at gm/Id near
16) stays the largest part: more area slows the input node, whose time
constant sets 45 of the 97 calibration cycles, and a lower gm/Id lifts V(AIN)
past 1.15 V at ss_cold. The follower and its sink, the bleed and the clamp
were enlarged, and the preamplifier's loads now hold its gain near 5 at every
corner where they gave 2.6 at ff_cold, so the latch is referred through twice
the gain there. On the extracted core the latch weighs more than on the
schematic, because its wiring raises the weight of the cross-coupled pairs'
mismatch (bolt-sense: failures, section 27).

The ``offset`` testbench finds one trip point a sample at code 32, with TRIM
held and PARK low, and adds the nominal Iu. The project rows offset_sigma_tt
and offset_sigma_ff_cold hold the sigma of its 40 fixed samples to a quarter
of the smaller trim range at that corner, which the ``trim`` testbench gives
in the same run. The table below gives the whole run's figures on the
extracted core.

==========  ============  ==========  ===========  ==============
Corner      Trim range,   Limit,      Sigma of 40  Range over
            smaller, nA   nA          samples, nA  sigma
==========  ============  ==========  ===========  ==============
tt          602.3         150         130.2        4.63
ff_cold     617.5         154         147.3        4.19
==========  ============  ==========  ===========  ==============

The goal of a 4.5th of the range is met at tt and missed at ff_cold. On 40
seeds that the configuration does not use (``signoff sim ... offset --corner
ff_cold --seed 11``, outside CI, with the DAC unit of 60 um2 that preceded
this design) the sigma at ff_cold was 150.8 nA and every sample lay between
-483.9 and 197.1 nA, inside the range; that run was not repeated with the
7 um2 unit, and the residual after calibration was not run on those seeds. On its
first three samples the offset testbench agrees with the ``calib``
testbench's offset before trim, which uses two trip points and the measured
Iu, as the table below gives (whole run).

==========  ======  ==============  ==============  ==========
Corner      Sample  Offset bench,   Calibration,    Difference,
                    nA              nA              nA
==========  ======  ==============  ==============  ==========
tt          1       -106.9          -123.5          16.6
tt          2       -123.9          -129.9          6.0
tt          3       10.1            9.7             0.4
ff_cold     1       -123.9          -143.5          19.6
ff_cold     2       -157.9          -164.3          6.4
ff_cold     3       3.1             2.9             0.2
==========  ======  ==============  ==============  ==========

The difference grows with the offset. The offset testbench adds the nominal
Iu of 9.6 nA to its trip point at code 32, where the calibration testbench
extrapolates from trip points at the code of DONE and at code 0 or 63 with
each sample's own Iu (9.2 to 9.6 nA on these samples). With the 60 um2 unit
that preceded this design the differences were 5.9 nA at most. No run has
isolated the cause of the larger ones; the two estimates use different DAC
codes, and the bit weights' mismatch is three times that of the 60 um2 unit.

The fixed samples cannot show a yield, so ``make records`` draws 20000 parts
a corner from the model (section 6), with the offset before trim normal about
its nominal value with the spread of section 6.2, the DAC's bit errors, and
the noise of section 5.5 acting on every vote, correlated from vote to vote
as the front end's bandwidth gives. The same draws are repeated with
independent votes for comparison. The table below gives the result on the
whole run's parameters (seed 7).

==========  ==========  ============  =========  =========  ===========  ===========
Corner      Offset      Trim range    Parts      Residual   Over 25 nA,  Over 25 nA,
            sigma, nA   each way, nA  outside    3 sigma,   correlated   independent
                                      the range  nA         votes        votes
==========  ==========  ============  =========  =========  ===========  ===========
tt          128.9       602.3         0.00 %     42.0       8.2 %        3.1 %
ss_hot      98.1        587.0         0.00 %     41.9       7.9 %        2.6 %
ss_cold     116.9       609.8         0.00 %     40.0       6.8 %        2.6 %
ff_cold     146.2       618.9         0.00 %     42.2       8.2 %        3.8 %
==========  ==========  ============  =========  =========  ===========  ===========

The residual row is noiseless and is met on every sample. With noise in the
votes a bit whose margin lies within the noise can go either way, and eight
votes 4 ns apart share most of their noise, so their majority averages
little of it. No part of the 20000 a corner lies outside the trim range. The target of
1 % of parts beyond 25 nA is missed at every corner, by 5.8 (ss_cold) to 7.2
(tt and ff_cold) points: the noise of section 5.5 is as large as a DAC step's
worth of margin, and eight correlated votes do not average it down. The picture below gives the residuals within
+-60 nA; the parts outside the range lie beyond it.

.. image:: plots/residual_distribution.png

5.4 Error rate
--------------

The picture below gives the model's probability of a wrong decision after
calibration against the input difference, averaged over both signs and over
1000 of the residuals drawn in section 5.3, with the correlated noise of
section 6.1 (``make records``, whole run's parameters). At 0.1 uA it is
1.6e-4 at tt, 1.0e-4 at ss_hot, 8.0e-5 at ss_cold and 2.4e-4 at ff_cold. The specification's function rows are judged on noiseless
transistors; ngspice's devices make no noise in a transient, so these rates
come from the model alone.

.. image:: plots/error_rate.png

5.5 Noise
---------

Noise is an estimate from ``.noise`` of the stages before the latch (bias,
trim, Wilson pair and preamplifier), integrated from 1 kHz to 1 GHz and
referred to IIN by the low-frequency transimpedance. The specification sets it
on the schematic; the rows noise, noise_40 and the project row noise_20 (at
most 20 nA at tt and ss_hot) judge it on the extracted core.

==========  =============  =============
Corner      Schematic      Extracted
==========  =============  =============
tt          32.3 nA rms    23.6 nA rms
ss_hot      30.6 nA rms    22.6 nA rms
==========  =============  =============

The ``noise`` testbench splits the integrated noise by block from each
device's share of the output noise. The table below gives it on the
schematic, where the core's blocks keep their names (``signoff sim ... noise
--schematic``, outside CI).

==========  ============  ============  ========  ======  =======
Corner      Wilson A      Wilson B      Preamp    Trim    Bias
==========  ============  ============  ========  ======  =======
tt          22.7 nA       22.3 nA       4.7 nA    3.0 nA  0.03 nA
ss_hot      21.5 nA       21.2 nA       4.5 nA    2.6 nA  0.02 nA
==========  ============  ============  ========  ======  =======

The Wilson stages make nearly all of it, and the latch's own share is below
0.1 nA. The extracted core's wiring narrows the front end's bandwidth, so the
extracted estimate is the lower one. The project row noise_20 is not reached
and stands as a stretch row; cutting the Wilson stages' noise by a third
needs a lower gm/Id in the mirror, which V(AIN) and the input's settling do
not allow (section 5.3). The schematic figures come from ``signoff sim``
outside CI on the design of this datasheet, the extracted ones from the
whole run.

5.6 Crossings
-------------

The specification's ranges allow combinations that its four corners do not
cover. The shortest testbench of each block was run at those crossings on the
extracted core by ``make crossings``: ``signoff sim`` of the stability,
noise, trim and delay testbenches on ``signoff/crossings.toml``, which adds
the crossings as three corners (fast-hot-low with low res and cap) to the
whole comparator's configuration and is not part of CI. The figures below
come from its run on the first release (commit afbf7d6) and were not
repeated on this revision.
Slow and cold (ss, -20 C, 1.62 V) is the ``ss_cold`` corner itself and is
judged in every CI run. The table below gives
the figures at the other crossings beside the corners that they are compared
with. PM is the Wilson loop's phase margin in the worse PARK state, noise the
estimate of section 5.5, and the delay is at 0.1 uA and 250 MHz.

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

5.7 Decision band
-----------------

A continuously clocked comparator whose decisions push the next one the other
way can alternate near its trip point. The ``band`` testbench holds TRIM at
100000 and PARK low, clocks continuously and bisects the smallest static
difference (either sign) at which every one of the last eight of 14 decisions
follows the sign, at a resolution of 0.05 nA. The table below gives it on the
first release's extracted core (``signoff sim``, not part of CI); it was not
repeated on this revision.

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

5.8 Front-end latency
---------------------

In the flash that tiles this comparator each slice has its own IREF, 6 uA
plus or minus multiples of 0.75 uA, so the front end's delay differs between
slices as well as between corners. The ``frontend`` testbench prints the
delay from IIN to LP - LN as the group delay at low frequency and as the
delay of a 5 MHz sine, each also in clock cycles of 4 ns. The table below
gives them on the extracted core, with IIN and IREF at the same current, from
``make latency`` (outside CI).

=======  =======  ===========  =========  ===========  ======  ===========  ======
Corner   IREF     Transimp.,   BW, MHz    Group        Cycles  5 MHz        Cycles
                  kOhm                    delay, ns            delay, ns
=======  =======  ===========  =========  ===========  ======  ===========  ======
tt       3.75 uA  207.5        22.1       11.52        2.88    12.17        3.04
tt       6 uA     292.6        28.5       10.29        2.57    10.54        2.63
tt       8.25 uA  252.3        36.8       8.17         2.04    8.32         2.08
ss_hot   3.75 uA  248.4        18.1       14.09        3.52    14.87        3.72
ss_hot   6 uA     345.9        23.8       12.31        3.08    12.60        3.15
ss_hot   8.25 uA  278.6        31.3       9.61         2.40    9.81         2.45
=======  =======  ===========  =========  ===========  ======  ===========  ======

Over the flash's references the latency spans 2.1 to 3.0 cycles at tt and 2.5
to 3.7 cycles at ss_hot, so an encoder that reads the slices on one edge must
allow about two cycles of skew between them.

The latency counts the front end only; the latch decides at the next rising
edge, and OUTP follows within the delay of section 5.2. At 3.75 uA the input
current is close to the fixed bleed of about 3.7 uA, so the clamp carries
part of the branch current and the transimpedance falls (bolt-sense:
failures, section 23).

6. Model
========

6.1 Equations
-------------

The Python model (``boltsense/model.py``) describes the comparator by the
equations below, with currents referred to IIN. The trim current into AIN
less that into AREF at code c, with bits b_k, is ::

    I_trim(c) = sum over k of (2 b_k - 1) 2^k Iu (1 + e_k)  -  Iu while PARK is asserted

where e_k is the relative error of bit k. A decision goes to IIN larger when ::

    IIN - IREF + I_trim(c) - I_os + n > 0

with I_os the offset before trim and n the input-referred noise, a
first-order process of rms sigma_n. Decisions one clock period T apart see
noise correlated by rho = exp(-2 pi f_bw T), with f_bw the -3 dB bandwidth
from IIN to LP - LN, and k idle cycles before a decision lower that to
rho^(k+1). The eight votes of a bit are therefore far from independent: at
rho = 0.63 their mean has the variance of about 2.4 independent votes. The
search of section 3.1 ends on code c, which leaves a residual (the trip point
of IIN - IREF) of I_os - I_trim(c) with PARK low. A decision on a difference
dI is wrong with the probability ``Phi(-(abs(dI) - r sign(dI)) / sigma_n)``
at a residual r. The clock-to-output delay is that of a latch regenerating an
imbalance A dI up to V1, ::

    t = t0 + tau ln(V1 / (A dI))

with A the transimpedance from IIN to the latch's input (LP - LN) and V1 half
the supply.

6.2 Parameters
--------------

Every parameter comes from block runs made at the same corner in the same
sign-off run, never from a table. The ``model`` testbench simulates the whole
comparator with the extracted core through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``: an AC run for A and f_bw, a noise run for sigma_n (as
the noise row), an operating point for Iu (the mean current of the DAC's 63
units), and one transient that reverses the input about 6 uA by 0.035, 0.05,
0.1, 0.2 and 0.3 uA each way, with CLK stopped while the input settles, as in
the delay testbench. t0 and tau are fitted for each direction of OUTP to the
delays at 0.035 and 0.3 uA at their settled overdrives. These points bracket
the checked ones and lie below the preamplifier's saturation. The offset
before trim is normal about the nominal offset (the ``trim`` testbench's trip
point at code 32 plus Iu), with the rms spread of the 40 samples of the
``offset`` testbench at tt and ff_cold and of the eight samples of the
``calib`` testbench at ss_hot and ss_cold, where the offset testbench does not
run. The bit errors e_k are normal with 3.8 % / sqrt(2^k), the matching of
the DAC's unit (7 um2 ``pfet_01v8``) by the kit's constants; no run measures
them. The table below gives the parameters of the whole run of section 9,
with t0 and tau for the slower direction.

==============================  =====  ======  =======  =======
Parameter                       tt     ss_hot  ss_cold  ff_cold
==============================  =====  ======  =======  =======
A, IIN to LP - LN, kOhm         292.6  345.9   287.0    244.0
V1, V                           0.90   0.81    0.81     0.99
sigma_n, nA rms                 23.6   22.6    22.2     24.8
f_bw, MHz                       28.5   23.8    29.2     33.8
Vote correlation rho            0.49   0.55    0.48     0.43
Iu, nA                          9.56   9.32    9.68     9.82
Direction of OUTP               fall   fall    fall     fall
t0, ps                          437.5  600.2   375.8    329.4
tau, ps                         57.7   103.2   199.4    34.6
Offset before trim, centre, nA  3.1    2.8     1.2      1.3
Offset before trim, sigma, nA   128.9  98.1    116.9    146.2
Samples of the spread           40     8       8        40
==============================  =====  ======  =======  =======

6.3 Agreement with the transistors
----------------------------------

The model's delay is compared with the transistors' at 0.05, 0.1 and 0.2 uA
in the same transient, none of them fitted. The largest magnitude over both
directions and the three points is the project row model_span (10 %), and
the larger of the two directions at 0.1 uA is the row model_delay. The table
below gives the signed errors of the whole run, positive where the model
reads slow.

=======  ===============  ===============  ===============
Corner   0.05 uA          0.1 uA           0.2 uA
         fall / rise, %   fall / rise, %   fall / rise, %
=======  ===============  ===============  ===============
tt       -0.04 / -0.37    -0.01 / -0.53    -0.07 / -0.43
ss_hot   +0.24 / -0.21    +0.26 / -0.46    +0.11 / -0.43
ss_cold  +1.67 / +0.80    +3.32 / +1.72    +2.04 / +1.09
ff_cold  +0.10 / -0.10    +0.05 / -0.36    +0.01 / -0.20
=======  ===============  ===============  ===============

At 0.1 uA falling, the transistors and the model give 0.6355 and 0.6354 ns
at tt and 1.0089 and 1.0424 ns at ss_cold. The largest error, 3.32 % at
ss_cold, is the row model_span's figure and model_delay's.

7. Calibration logic
====================

7.1 Testbench around the model
------------------------------

The cocotb testbench (``tests/logic/``, run on Icarus by the ``logic``
command bench) clocks ``bs_cal`` at 4 ns and drives DEC from the model's
comparator (section 6.1) on the trim code and PARK held before each edge, one
nanosecond after it. The DAC unit is 8.3 nA, near the smallest of the
corners. Each check below is counted, and the bench prints the number that
failed.

.. list-table::
   :header-rows: 1
   :widths: 44 8 48

   * - Check
     - Count
     - Passes when
   * - Offsets of n x 2 Iu (n = -31 to 31), and those +-1, 9 and 17 nA
       from them, noiseless
     - 441
     - residual within Iu, or code 0 or 63 at the ends of the range
   * - Offsets 0.01 nA either side of the bit-4 threshold (+-32 Iu),
       noiseless
     - 4
     - residual within Iu
   * - Offsets beyond the range (64 Iu + 1 nA, 600 nA and 2 uA, both signs)
     - 6
     - code stops at 63 or 0
   * - Offsets -480 to 480 nA in 60 nA steps, 33 nA rms noise, fixed seeds
     - 17
     - residual within Iu + 67.9 nA
   * - Reset at edges 10, 40 and 90 of the search, and after DONE
     - 12
     - outputs at once, restart from 100000 with PARK high and DONE low,
       right final code
   * - DONE and PARK timing, code frozen for 400 cycles (DEC random, low
       and high), PARK without a clock
     - 6
     - DONE on edge 97, PARK falls on edge 87, code unchanged, PARK high
       40 ns after RST_N falls with CLK stopped
   * - Scripted votes: 3, 4, 5 and 6 of 8 for IIN larger in each bit's
       window
     - 24
     - keep, keep, clear, clear, with the opposite vote on the settling
       edges

The noisy cases allow Iu plus the margin at which a majority of eight votes
with a tie kept goes wrong once in 1e5, so a correct search misses about once
in a thousand seeds over the 17 cases. Noiseless votes are always eight to
none and cannot tell a majority of four from one of five, which is what the
scripted votes are for. In the whole run of section 9 the bench reported
0 failures of 510 checks.

7.2 Reset test
--------------

``tests/logic/reset_tb.sv`` runs two copies of ``bs_cal`` in Icarus, one
with CLK running through reset and one with CLK stopped until after the
release. RST_N is low from time zero to 101 ns and DEC is unknown during
reset. Every flop starts unknown, and PARK, DONE and TRIM are checked every
nanosecond from 50.5 ns, within the reset pulse, to 999.5 ns, through a whole
calibration and after DONE. Any unknown or floating bit counts. The whole run
gave 0 unknowns over 1900 instants, and DONE rose in both copies.

7.3 Place and route
-------------------

``flow/flow.py`` takes ``bs_cal`` through the stock OpenROAD flow on
``sky130_fd_sc_hd`` at 250 MHz, repairing at the slow (ss, 100 C, 1.60 V)
and fast (ff, -40 C, 1.95 V) Liberty corners with a 5 % derate, and then
times the routed design with its extracted parasitics, one corner at a time,
with the same derate. DEC arrives 0.3 to 1.8 ns after the clock edge (the
latter is the specification's delay limit), and the outputs are given
1.0 ns before the next edge into the trim buffers. The asynchronous assertion
of RST_N is a false path; the synchroniser's release keeps its recovery and
removal checks. The table below gives the whole run's figures.

========================================  =========  =========
Figure                                    Slow       Fast
========================================  =========  =========
Worst setup slack, recovery included, ns  0.272      1.562
Worst hold slack, removal included, ns    0.164      0.093
========================================  =========  =========

The routed design has 161 cells in 1724.2 um2 (fill and taps left out) on a
die of 69.3 um by 69.3 um (the flow's final report), with no routing DRC,
antenna, slew, capacitance or fanout violation. One run of the flow took
1.7 CPU-min.

In flow runs outside CI, whose reports were not kept, the kit's half-adder
map made the cycle counters ripple chains 0.58 ns too slow at the slow
corner, and abc's OR3 and OR4 cells took 0.7 to 0.9 ns there, so both are
kept out of synthesis (``flow/config.mk``, bolt-sense: failures, section
20). Power was
not judged. The flow's own report, at its default switching activity and
not at the activity of a calibration, gives 411 uW at the slow and 608 uW at
the fast corner; once DONE is asserted the search's registers no longer
switch, but the clock is not gated.

8. Layout
=========

The core ``bs_core`` is drawn by ``layout/bs_core.tcl`` in Magic from the kit's
device generators. It places two parts side by side, the Wilson pair
(``layout/wilson.tcl``) and the preamplifier with the latch
(``layout/latch.tcl``), joins them in metal3 and metal4, and gives each part
its own metal3 supply rails, joined only at the VDD and VSS ports. A
substrate guard ring, tied to the latch's VSS rail, surrounds the latch part.
The outline is 17123 um2 (``signoff run signoff/core.toml``), against
8966.6 um2 in the first release, most of the growth in the longer PMOS row of
the Wilson part and the preamplifier's row of load units. The picture below
is made by ``make datasheet``.

.. image:: plots/bs_core_layout.png

The matching is drawn as listed below.

- The four Wilson mirror devices (M1 and M2 of both stages, w=20 l=4) form one
  row on the centre line of fingers of w=10 in the order dummy, A1 A2 B1 B2 B2
  B1 A2 A1, dummy.
- The loads and the bleeds of both stages form one PMOS row with dummies, in
  the orders LA LB LB LA and BA BB BB BA, in fingers of w=3 and w=3.75 at
  l=6.
- M3 of each stage sits in its own p-well inside a deep n-well, ringed by an
  n-well tie to VDD, with a p-tap on that stage's X, so its body is on its
  source as in the schematic.
- The followers and their sinks are drawn one a stage among the stage's small
  devices, as mirror images, not as an interleaved pair.
- The preamplifier's input pair (units of w=4 l=1) is drawn as D A B B A D.
  Its loads and their bias diode form one row of 22 units of w=1 l=2 in an
  n-well, in the order d D D A B B A A B B A A B B A A B B A D D d (D the
  diode, d a dummy), with an n-tap run beside the row. The diode's sink sits
  beside the tail units.
- The latch's input pair (w=1.5 l=0.6) is drawn as D A B B A D. The halves of
  the latch are mirror images, and the wells that hold XM5 and XM6 are equal
  (70.5 um2 each). The latch lands on its rails with two via cuts.
- Stage B is the mirror image of stage A, and VA and VB, LP and LN, XP and XN
  are routed as mirror images. Metal2 shields on VSS run beside the XN and XP
  crossing.

``signoff/core.toml`` signs the core off: zero DRC errors in the kit's KLayout
deck and in Magic's full rules, an LVS match after parallel fingers are
merged, and the extraction's wiring capacitance, with the row core_delay at
every corner.

``make symmetry`` copies each side's wiring capacitances of the extracted
core onto the other side and bisects the trip point at code 32 against the
extracted core as drawn. The wiring's systematic offset is 3.4 nA (one side copied onto the other) and 2.2 nA (the reverse) at tt and
1.7 nA both ways at ff_cold (``signoff sim``, outside CI), against 7.4 and
14.3 nA on the first release's layout with the same script.
Interleaving the cross-coupled pairs and bringing the clock in on the
latch's centre line were drawn and not kept (bolt-sense: failures, sections
24 and 25).

9. Verification runs
====================

The figures of this datasheet and of the README come from one whole run of
``.ci/run`` on a clean clone of commit 18753b7, with an empty HOME, on an
8-core machine (``make test``: ``signoff run`` of ``signoff/boltsense.toml``
and ``signoff/core.toml`` with ``-j 8``), on the circuits, layout,
testbenches and model of this design. Both configurations ended in SIGNOFF PASS with
``signoff/pending`` empty: every binding row was met, the stretch row
noise_20 was printed as not reached, and the four planted faults were caught.
A second whole run on a clean clone of commit f6936eb, which differs from
18753b7 in comments of netlists, testbenches and configuration and in
documents, gave the same values, value for value, in 229.3 CPU-min and 33.9
min of wall time (``make test`` 2036 s). The commit that carries this
datasheet differs from f6936eb in this section alone. The figures from ``signoff sim`` and ``make`` runs outside CI
are marked so where they are given; the crossings of section 5.6 and the
contribution table of section 5.3 were not run again with the 7 um2 DAC unit.

The table below gives the planted faults and what caught them in that run.

======================  ===============================================  ===========================
Fault                   Slip                                             Caught by
======================  ===============================================  ===========================
trim_msb_complement     bit 5's inverter of ``bs_trim`` on T4            trim_range, 288.6 nA
bias_pb_extra_copies    40 PB unit copies in ``bs_bias`` instead of 30   trim_range, 440.7 nA
logic_majority_four     ``bs_cal`` clears a bit on four votes of eight   logic_bench, 6 failures
core_nb_via             a via missing in the core's layout               LVS of ``bs_core``
======================  ===============================================  ===========================

The second fault moves the model's DAC unit (section 6.2) by 30/40, the
third is seen only by the scripted votes of section 7.1.

The table below gives each testbench's CPU time in that run. Times are taken
from the first and last file times of each run's folder, and every run is one
ngspice thread. Nothing else ran on the machine during the run.

================  ====  ===========  ============
Testbench         Runs  CPU-min      Longest run
================  ====  ===========  ============
calib             32    88.6         3.3 min
offset            80    40.8         0.6 min
system            4     23.4         6.9 min
powerup           4     10.0         2.6 min
model             4     9.6          2.5 min
copy_turnon       32    6.5          0.2 min
trim              5     6.4          1.4 min
delay             5     4.8          1.1 min
clock_1ghz        1     2.9          2.9 min
flow              1     1.8          1.8 min
stability         4     0.4          0.1 min
noise, logic,     4     0.2          0.1 min
reset
================  ====  ===========  ============

The whole ``.ci/run`` took 214.3 CPU-min of user and system time
(``/usr/bin/time``) and 32.6 min of wall time, of which ``make test`` took
1956 s. This is over the 180 CPU-min that a 2-core machine allows in CI's
time, so the run misses the budget that keeps a 2-core machine within it. The
last revision's whole run, with the 60 um2 DAC unit and no ``powerup``
testbench, took 158.6 CPU-min with other work sharing the machine and 148.5
CPU-min with nothing else running (calib 62.2 CPU-min there). In this run the
``powerup`` testbench adds 10.0 CPU-min, and the calibration and offset
testbenches took 19 and 28 % more than in the last revision's shared run. A
run of both at tt without mismatch, started at the same time for the two
designs (``signoff sim``, outside CI), took 194.6 s of CPU on this design
against 180.6 s with the 60 um2 unit, so about 8 % comes from the design and
the rest from the machine. The system testbench's corners took 5.3 to 6.9
min (tt 6.9, ss_hot 5.5, ss_cold 5.3, ff_cold 5.8). The calibration testbench
runs over the 60 CPU-min split that an earlier review set for it (bolt-sense:
failures, section 14).
