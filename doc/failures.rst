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
