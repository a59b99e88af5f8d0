.. ---------------------------------------------------------------------------
.. failures.rst  design failures met on the way, with cause and fix
.. ---------------------------------------------------------------------------

=====================
bolt-sense: failures
=====================

Each failure below was seen in a simulation of this project at the typical
corner unless another corner is named. The fix is in the files named.

1. Headroom of the plain diode load
===================================

A device operating point at ss, 1.62 V and -20 C gave 1.11 V of source-gate
voltage for a ``pfet_01v8`` diode at 2.2 uA and 0.57 V of gate-source voltage
for the ``nfet_01v8_lvt`` mirror at 6 uA. With the diode load straight on the
drain of M3, the Wilson output would sit at 0.51 V, below X, and M3 would leave
saturation. The kit's PMOS threshold of 1.0 to 1.1 V at long lengths is the
cause. The load is now level-shifted: an NMOS follower (``XMF``) drives the
load's gate one Vgs below OUT, so OUT sits about 1.4 V at tt
(``blocks/bs_wilson.spice``).

2. Preamplifier input pair in triode
====================================

With NMOS diode loads the preamplifier's outputs sat at 0.77 V while its
inputs sat at 1.36 V, so the input pair was in triode and the gain was about
1. The loads are now PMOS devices in triode with their gates at VSS, which put
the outputs 0.2 V below VDD and give a gain of 4.6 (``blocks/bs_preamp.spice``).

3. Calibration started with the copy mirror off
===============================================

The Verilated logic's outputs reach their bridges 300 ps after time zero, so
the operating point saw PARK low and the copy mirror off. Its large gate then
charged for microseconds during the search, which ended on code 60 with 25
wrong decisions afterwards. The system and calibration benches now hold PARK
and T5 high for the first nanosecond through kit OR gates, which is the state
after a long reset (``benches/system.sp``, ``benches/tripbench.py``).

4. Latch repeating its last decision
====================================

The StrongARM latch decided the same way for inputs of -30 mV and +30 mV at
the latch. The NAND SR stage loaded XN and XP with gate capacitance that
depends on the held state: the NMOS whose source was grounded by the held
state had an inverted channel, the other did not. Two inverters on each side
now isolate XN and XP from the NAND stage (``blocks/bs_latch.spice``).

5. Wilson loop phase margin
===========================

The stability bench gave 54.9 deg with the pin on AIN and 40.5 deg in PARK,
where the pin's 0.2 pF is not on AIN. A 0.5 pF MOS capacitor on IN moved the
loop's crossover to about 10 MHz and the margins to 73.2 and 70.1 deg
(``blocks/bs_wilson.spice``).

6. Limit cycle through the clamp's replica
==========================================

Under clocking, VA and VB swung by 0.25 V peak to peak at about 40 MHz, and the
decisions at a 100 nA overdrive came out wrong. A single 2 fC kick into VA with
the clock stopped gave the same sustained swing. The clamp's replica node DR
has only 0.3 uA of bias and was kicked through the gate of XMC2, which moved
the clamp level and closed a slow loop. A 0.13 pF MOS capacitor on DR holds it,
and the kick now decays within 20 ns (``blocks/bs_wilson.spice``).

7. Trim bench reading one code
==============================

The trim bench gave the same trip point at codes 0 and 32. ngspice's
``alterparam`` takes one parameter a command and ignored the others, so only
bit 0 followed the code. Each bit now has its own command
(``benches/tripbench.py``).

8. Logic model not loaded in command benches
============================================

``$ROOT`` in the d_cosim model line is replaced by signoff in decks only. In a
command bench's own deck the library was not found, ngspice printed a message
and ran on with every logic output at 0, and DONE never rose. The bench now
writes the path itself, and the ngspice session treats "failed to load" as an
error (``benches/tripbench.py``, ``boltsense/session.py``).

9. Residual offset read from an unconverged latch
=================================================

The calibration bench gave residuals of 41 and 50 nA on two of eight samples
at tt, beyond what the copy error and the half-step allow, with every vote of
the search unanimous. The trip bench simulated each decision with a 50 ps
step from the operating point, and the calibration with a 20 ps step. On
sample 5 at code 18 the bisected trip point was -49.5 nA at 50 ps, 40.1 nA at
20 ps, 4.4 nA at 10 ps and 10.3 nA at 2 ps: the StrongARM's decision near its
trip point followed the time step, and the first two edges after the
operating point still carried the latch's start-up state. All simulations now
run at reltol 1e-4, where a 20 ps step lands at 12.6 nA, and the trip bench
judges the third edge (``signoff/boltsense.toml``, ``benches/tripbench.py``).
The eight samples at tt then gave residuals of 2.1 to 18.5 nA.

10. Latch offset from the first drawn latch
===========================================

On the first extracted core the delay bench at tt failed because OUTP stayed
high through the whole run, while the bench at ss_hot measured a delay. The
preamplifier and the static path were balanced (VA - VB within 0.44 mV of the
trim step at the operating point), but the StrongARM decided XN low for
LP - LN of -20 mV. The extracted netlist coupled Q to XN by 0.110 fF and P to
XP by only 0.032 fF, and P to XN by 0.336 fF against 0.256 fF from Q to XP.
With those coupling capacitors set to the mean of each mirror pair the same
netlist decided correctly. The latch was redrawn with the XN and XP crossing
moved away from P and Q, metal2 shields beside it and CLK run across both
outputs of the preamplifier, which took its systematic offset at the
preamplifier input from -5.35 mV to 0.01 mV (``layout/latch.tcl``).

11. Bleed current of the drawn fingers
======================================

The drawn core's transimpedance came out 27 % below the schematic's at tt.
The drawn bleed has two fingers of w=2.5 a stage, which carry 11 % more than
one device of w=5 in the kit's models, so the bleed took 4.2 uA of the
branch's 6 uA instead of 3.8 uA and the load only 1.9 uA. The bias copy of
the bleed is now two fingers of w=2.5 too, which puts 3.75 uA in the bleed and
2.25 uA in the load. The schematic of the core now lists every drawn finger
as its own device (mirror, loads and bleeds, the preamplifier's pair and
loads, the latch's pair), so the schematic and the extracted core agree on
the low-frequency transimpedance to the last digit (197.6 kOhm at tt,
413.5 kOhm at ss_cold) (``blocks/bs_bias.spice``, ``blocks/bs_wilson.spice``,
``blocks/bs_preamp.spice``, ``blocks/bs_latch.spice``).

12. Residual offset between PARK and operation
==============================================

On the extracted core two of eight samples at ss_cold calibrated to a
residual of 31.5 and 29.5 nA, with copy errors of only -2.7 and 3.4 nA. The
trip point at the calibrated code moved by -22, -20 and 14 nA between PARK
and operation on three samples. The copy mirror delivers 0.3 to 2.2 % less
than the pin current (the lvt copy runs at a lower drain voltage than the
Wilson replica, and the input diode at 0.6 V more source-drain voltage than
the outputs), so in PARK the loads carry less current, the transimpedance is
higher, and the offsets of the preamplifier and latch refer to a different
input current. With the missing 124 nA added to both inputs in PARK, the
parked trip points of those samples moved so that the search would end on
codes with residuals of 12.5, 10.1 and 10.5 nA (worked out from the bisected
trip points, not from a calibration run).
The copy outputs are now 1.2 % wider than the input diode, which leaves the
copy within 1 % of the pin current at every corner (``blocks/bs_trim.spice``).
Together with note 11, the residual on the extracted core came within 22.5 nA
on eight samples at ss_hot and eight at ss_cold.

13. Trip bench reading a latch still regenerating
=================================================

Within a nanoampere of the trip point the StrongARM can still be regenerating
when the trip bench reads OUTP 1.8 ns after the third edge, and the bench
stopped with an undecided output on one sample at ss_cold and one at ss_hot.
An undecided read now runs the edge again up to the end of the period, where
the SR stage holds the decision; a read still undecided there fails the run
(``benches/tripbench.py``).

14. Calibration bench over its CPU target
=========================================

The calibration bench's 32 runs took 95.7 CPU-min against a target of 60.
Three changes that keep reltol 1e-4, the 20 ps step, the third-edge decision
and the 1 nA resolution were made and timed on the schematic: trip points
bisected from brackets of two DAC steps around the calibrated code's trip and
around the far code's predicted trip (widened a bounded number of times, else
the run fails), the trip deck altered in place instead of rebuilt for every
step, and the KLU solver with only the probed vectors saved. They took the
bench to 75.0 CPU-min on the schematic. The calibration transient alone is
about 59 of those minutes, and ngspice holds trtol at 1 with XSPICE devices
present, so ``.options trtol`` and ``xtrtol`` left its 30657 points
unchanged. On the extracted core the 32 runs took 83.7 CPU-min in the whole
run, 2.6 CPU-min a run. The target is missed; the CPU table of the datasheet
gives the bench's share of the whole run (``benches/calib.py``, ``benches/tripbench.py``).

15. Offset before trim past the trim range at ff_cold
=====================================================

After notes 11 and 12, the whole run on the extracted core calibrated sample 3
at ff_cold to code 62 with a residual of 171.5 nA, because its offset before
trim was 701.6 nA against a trim range of 552 nA. The offset before trim of a
sample scaled with the inverse of the transimpedance over the corners
(198 nA at ss_hot, 702 nA at ff_cold for that sample), so it was a voltage
offset after the Wilson stages. Trim bisections of that sample's extracted
netlist with one group of devices enlarged at the same W/L gave 396 nA with
the latch's input pair at four times the area, 673 nA with the
preamplifier's input pair at four times the area, 706 nA with the
preamplifier's loads at four times the area, and 205 nA with the latch's input
pair and cross-coupled NMOS pair both at four times the area: the latch's
mismatch dominated. The latch's input pair now has l=0.6 and its
cross-coupled NMOS pair l=0.3 at the same widths, which the drawn latch takes
without moving its other devices. On that netlist the change gave 401 nA, and
the delay at ss_cold rose from 0.995 to 1.164 ns. In the whole run that
followed, with its own mismatch draws, the widest offset before trim is
521.9 nA at ff_cold, which leaves 4.2 nA of the range (``blocks/bs_latch.spice``,
``layout/latch.tcl``).

16. Clamp replica left single when the load was drawn in fingers
================================================================

Note 11 split the Wilson stage's load into two fingers of w=2 to match the
drawing, but the clamp's replica ``XMLR``, drawn and listed as one pfet of
w=4, was left as it was. An operating point of both forms at the replica's
0.3 uA gave 0.41 to 0.42 uA through the two fingers at tt, ss and ff (27 C),
so the clamp engages with about 0.4 uA in the load instead of 0.3 uA. That
is still a fifth of the load's 2.2 uA, and recovery_cycles (15 at ss_hot on
the extracted core, limit 16) was measured with it, so the replica was kept
and its comment now gives the ratio (``blocks/bs_wilson.spice``).

17. Reset test counting every instant as unknown
================================================

The first reset test of ``bs_cal`` in Icarus 13 reported every output unknown
at every instant, with all bits known in the waveform. Icarus returns 1 from
``$isunknown`` of a concatenation even when every bit is known. The test now
compares the XOR reduction of the outputs with ``1'bx`` instead
(``tests/logic/reset_tb.sv``).

18. Reset that no flop saw with the clock stopped
=================================================

With RST_N driven low by a declaration initializer, the copy of ``bs_cal``
whose clock stays stopped kept every output unknown through the whole run.
The initializer gives the flops no falling edge, so their asynchronous reset
never fired, which no real power-up does. RST_N is now driven from an initial
block, so it falls at time zero from unknown (``tests/logic/reset_tb.sv``).

19. Comparator deciding on an unknown trim code
===============================================

The reset test's comparator first turned TRIM into a real number before
deciding on it, and an unknown code converts to 0, so it gave clean decisions
from a DAC state that the logic had not set and could hide an unknown that
the search would otherwise spread. It now drives DEC unknown in reset, after
DONE and whenever PARK or TRIM is unknown (``tests/logic/reset_tb.sv``).

20. Calibration logic 0.58 ns short of the cycle at the slow corner
===================================================================

The first run of ``bs_cal`` through the stock flow at 250 MHz left a worst
setup slack of -0.58 ns at the slow corner (ss, 100 C, 1.60 V, 5 % derate).
This and the runs below were made outside CI, and their reports were not
kept.
The kit's half-adder map had turned the 8-bit cycle counter's decrement into
a ripple chain of ``ha`` cells. Without that map the slack was +0.01 ns, and
the worst paths then ran through OR3 and OR4 cells, which abc picks from the
typical Liberty and which take 0.7 to 0.9 ns at the slow corner, while timing
repair only resized them. With both kept out of synthesis the worst setup
slack is +0.27 ns at the slow corner in the whole run (``flow/config.mk``).

21. Residual with correlated votes
==================================

With the noise on the votes correlated as the front end's bandwidth gives
(0.57 to 0.69 between votes 4 ns apart), the model of the first release left
11.2, 9.8, 7.8 and 14.5 % of parts beyond 25 nA at tt, ss_hot, ss_cold and
ff_cold, against 3.1, 1.9, 1.7 and 6.8 % with independent votes on the same
draws. Eight votes 4 ns apart share most of their noise, so their majority
averages little of it. On the model alone at tt, 20 nA of noise still leaves
6.5 % and 12 nA leaves 0.8 %, so no change of the noise in this revision
reaches the target of 1 % (``boltsense/model.py``, datasheet, section 5.3).

22. System testbench close to its time-out
==========================================

One corner of the system testbench took 5.8 to 6.7 min of wall time on a
shared machine. ngspice lowers trtol from 7 to 1 for the whole circuit once an
XSPICE device is present, so the step was held well below its 20 ps limit.
With ``set xtrtol=7`` the saved points at ss_hot fell from 97788 to 76214 and a
corner took 4.0 to 4.5 min. Device bypass (``.options bypass=1``) saved a
further fifth but ended the calibration at ff_cold at code 63 with 5 wrong
decisions, so it stays off. The KLU solver gave the same time and the gear
method was 8 % slower (``benches/system.sp``).

23. Clamp conducting at the flash's lowest reference
====================================================

The bleed of each Wilson stage is fixed at about 3.7 uA, so a flash slice at
IREF = 3.75 uA leaves its load little current. On the first release at tt an
operating point gave 1.06 uA in the load and 1.09 uA through the clamp pair,
against 2.25 and 0.16 uA at 6 uA, and the transimpedance fell from 197.6 to
136.6 kOhm. The offset before trim scales with its inverse. Nothing was
changed, because this comparator's rows sit at 6 uA. Slices near the bleed
current need a bleed that follows their reference (datasheet, section 5.8).

24. Interleaved cross-coupled pairs slower and less symmetric
=============================================================

XM3/XM4 and XM5/XM6 were drawn as A B B A rows between dummies on the
latch's centre line. The XN and XP lines had to span both rows, so their
wiring rose from 4.8 to 5.7 and 6.0 fF and P and Q rose from 3.0 to 4.6 fF.
The delay at ss_cold went from 0.977 to 1.011 ns, and the two sides no longer
matched. The layout kept the mirror-image halves, whose wells are now equal
(``layout/latch.tcl``).

25. Clock along the centre line moved the trip point
====================================================

CLK was brought in along the latch's centre line in metal3 and then metal4.
Its couplings to LP and LN became equal, but it passed over the SR stage and
coupled more to QN than to QP, so the wiring's systematic offset went from
2.1 to 11.2 nA at tt and the delay at ss_cold from 0.938 to 0.953 ns. CLK
still enters from the bottom edge (``layout/latch.tcl``).

26. Two cuts on every latch via
===============================

Every via of the latch drawn with two cuts gave 272 metal1 spacing errors,
since the device strips are only 0.44 to 0.59 um apart. Two cuts are used
where the latch lands on its rails (``layout/latch.tcl``).

27. Offset spread wider on the extracted core than on the schematic
===================================================================

With the first revised sizes (follower, bleed and load enlarged, Iu at
10.2 nA) the offset bench's 40 fixed samples gave a sigma of 196 nA at ff_cold
on the extracted core and 134 nA on the schematic. The front end alone (the
preamplifier's outputs balanced, latch reset, 30 other seeds) gave 111 nA
extracted against 154 nA on the schematic, so the front end was not the
cause. The latch alone gave 96 nA extracted against 50 nA on the schematic
(16 seeds each), because its extracted wiring raises the weight of the
cross-coupled pairs' mismatch. The preamplifier's gain was 2.6 at ff_cold
with its loads' gates at VSS. Loads biased from a diode copy hold the gain
near 5 at every corner, and the same samples then gave 156 nA at ff_cold
and 139 nA at tt (``blocks/bs_preamp.spice``, scratch runs outside CI).

28. VDD pad on a VSS rail of the Wilson part
============================================

When the follower grew to w=8, the small devices' row grew taller, the
stage's VSS rail moved up, and the VDD pad, placed 1.6 um above the rail,
overlapped it. LVS reported VDD and VSS shorted, and Magic's ``select
short`` traced the path through the pad. The part's half height now keeps
2.6 um above the rail (``layout/wilson.tcl``).

29. Replica load left floating
==============================

The clamp's replica load lies on its side, with its gate via and VDD tap on
the tracks above the small devices. With those tracks raised by the taller
follower, both landed above the device, so its gate and source were open and
KLayout reported li.6 where the tap met no local interconnect. Both now reach
the tracks through metal1 from the device (``layout/wilson.tcl``).

30. Weak load that could not carry an overload at the slow corners
==================================================================

The load at W/L 0.25 (l=8) raised the transimpedance to 95 kOhm at tt but
could not carry the 8 uA left by a 12 uA input at 1.62 V. The Wilson output
fell until M3 left saturation, and the system bench at ss_hot and ss_cold
gave 10 and 11 wrong decisions with no recovery within 24 cycles. On the
schematic at ss_hot, l=6 recovered in 12 cycles and l=4 in 11, but on the
extracted core l=6 still gave 3 wrong decisions at ss_cold. The load is back
at W/L 0.5 in fingers of w=3, l=6, and recovers in 9 and 11 cycles at
ss_cold and ss_hot on the extracted core (``blocks/bs_wilson.spice``).

31. Residual at 24.5 nA with a larger DAC unit
==============================================

With Iu raised to 10.2 nA (a string of sixteen in ``bs_bias``) the
calibration bench at ff_cold gave a residual of 24.5 nA on sample 7, whose
copy pair error at the first vote was 14.9 nA. The residual reaches Iu plus
the copy error, so the unit was set back to 9.6 nA (a string of seventeen)
(``blocks/bs_bias.spice``).

32. Contribution script stopped by a worker
===========================================

The script that leaves mismatch on one device group at a time ran its samples
in a process pool whose workers each opened libngspice in turn. One worker
died mid-run and the pool stopped. Every sample now runs in its own process
(``benches/contributions.py``).

33. Front-end bandwidth lost to the output tracks
=================================================

With the load at l=8 the PMOS row of the Wilson part was 113 um long, and the
extracted core carried 46 fF of wiring on VA and on VB. The front end's
bandwidth at ss_hot fell to 14.57 MHz on the extracted core against 24.9 MHz
on the schematic, below the first release's 14.6 MHz. The compensation gate
was cut to l=5.5 (0.36 pF), and with the row at l=6 the bandwidth at ss_hot
is back above 15 MHz (``blocks/bs_wilson.spice``, datasheet, section 5.1).

34. The 1 GHz testbench judged edges before the input settled
=============================================================

With the revised front end, the whole run's ``clock_1ghz`` testbench gave 10
wrong decisions of 48 at tt, always the 13th and 14th edges after a reversal
to -0.1 uA, while the 15th and 16th were right. The decisions of the latch
itself were sound, so the input had not settled: the trip point at code 32
lies 6.5 nA off centre, and the falling reversal has the smaller overdrive.
The testbench now judges the last 2 of every 16 edges over 24 levels, still
48 decisions (``benches/clock_1ghz.sp``, ``benches/clock_1ghz_post.py``).

35. Planted DAC fault no longer caught
======================================

With Iu raised to 9.6 nA the fault of three extra PB copies in ``bs_bias``
(33 for 30) left a trim range above 500 nA at every corner, so trim_range
stayed met and the fault was not caught. The planted slip is now a block of
ten extra copies (40 for 30), which takes the range to 440.9 nA at ss_hot
(``tests/faults/bias_pb_extra_copies.patch``).

36. Calibration after power-up ended at code 63
===============================================

With the supply ramped from 0 V in 1 us and RST_N released 20 us after it,
the search ended at code 63 at tt, ss_cold and ff_cold (testbench
``powerup``; ss_hot was not run), against 32 from a settled supply, and the
trip point at that code lay 601 to 617 nA off. PB, the gate of the 30 unit
copies in ``bs_bias`` and the DAC's 64 units, then 5640 um2 of ``pfet_01v8``
gate, is pulled down after a ramp only by the string's 0.3 uA. At the release
the DAC unit carried 2e-5 of its current at tt, and on a deck of ``bs_bias``
and ``bs_trim`` alone it reached 1 % of it about 57 us after the ramp, so the
DAC carried nothing during the search. A 100 us ramp gave the right code at
tt with the unit still 17 % low. Every other testbench started from an
operating point at full supply.

Two start-up helpers were tried first, on that deck at the four corners,
outside the project. A replica of eleven units against a copy of the string,
its deficit mirrored onto PB, ran away at tt, ss_hot and ss_cold: the
replicas' gate-to-drain charge pulled their drain node down as PB fell, and
PB overshot to 50 to 150 times its current. The same replica driving an
inverter and a switched 10 uA sink stopped late for the same reason and left
the unit 2.6 to 5.6 % high at the release. Any replica at the units' own
current density is as slow as PB itself. The unit is now w=1 l=7 (7 um2,
3.8 % sigma a unit by the kit's matching constant, against 1.3 %), with the
same string and the same Iu, and on that deck PB settles to 1 % within 6.6 to
7.5 us of a 1 us ramp (``blocks/bs_bias.spice``,
``blocks/gen_bs_trim_dac.py``). The testbench ``powerup`` holds the case as
the rows powerup_code_step, powerup_residual and powerup_bias.
