.. ---------------------------------------------------------------------------
.. design_review.rst  findings against the plan, fixes and their cover
.. ---------------------------------------------------------------------------

=========================
bolt-sense: design review
=========================

1. Findings
===========

The plan was reviewed before design work, and again later by reading the plan
and the specification. Findings DR14 to DR21 come from a reading of the first
cut's netlists, main testbenches, documents and a few waveforms, and a rerun of
its CI on a clean clone. Findings DR24 to DR27 come from the first runs of
the model, the logic testbench and the last two faults. Findings DR29 to DR39
come from runs on the first release's extracted core on 40 seeds that its
configuration does not use, at the seed paper's clock, and from a reading of
the drawn core, and DR40 to DR44 from a reading of the revision's plan; DR39
to DR42 and DR44 concern the whole macro and its modes, which this revision
does not build yet. DR45 comes from a run of the whole circuit from a cold
supply. The table lists each finding with the case that shows it, its
severity, the fix, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The copy pair's gate (about 70 pF, 6 uA) needs microseconds to settle.
       Switched on with PARK after reset release, the search runs on the DAC
       current alone and ends at a rail.
     - high
     - PARK is asserted while RST_N is low, so the copy settles during reset.
       Every bench starts from the operating point with RST_N low.
     - ``calib`` prints the copy error at the first vote (``copy_na``).
       ``copy_turnon`` times the copy's settling from normal operation at
       every corner (project row copy_turn_on).
   * - DR2
     - With four votes or fewer keeping a bit the search truncates, and the
       residual reaches a whole step, 17.2 nA, before mismatch.
     - high
     - A half-step unit goes to AREF while PARK is high and to the dump after.
     - ``calib`` row residual_offset. The logic testbench with offsets at n
       steps plus 1, 9 and 17 nA, both signs (row logic_bench).
   * - DR3
     - The input time constant is 3 to 20 ns, and below the bleed current the
       load turns off and VA rises to VDD, so decisions judged from the
       second edge of a 4-cycle level are wrong.
     - high
     - Clamp on VA and VB, levels held 24 cycles with the last 8 judged, in
       the orders 0 to +0.1, 12 to -0.1, +3 to -0.1 and -3 to +0.1 uA.
     - ``system`` at every corner, printing settle and recovery cycles.
   * - DR4
     - The Wilson loop gives 46 to 54 deg with the pin's 0.2 pF and about
       32 deg without it, and AIN reaches 1.2 to 1.4 V at ss_cold.
     - high
     - 75 nA of offset a stage, compensation inside ``bs_wilson`` (0.5 pF
       MOS capacitor on IN), M3's body at its source.
     - ``stability`` (worse PARK state) and its operating-point lines.
   * - DR5
     - The SR stage holds OUTP, so OUTP moves on the first edge after the
       input crosses zero, where the difference is anything from 0 to 0.1 uA.
     - high
     - The delay bench stops CLK while the input reverses and settles, and
       prints the settled difference beside the delay.
     - ``delay`` (``overdrive_na``); the ``measure.py`` tests.
   * - DR6
     - PA and PB keep sourcing after PARK falls, and the IREF pin jumps about
       0.6 V when it moves from a one-Vgs copy input to the Wilson input.
     - medium
     - PARK falling steers PA and PB to the dump and turns the copy off. The
       dump and the copy input replicate the Wilson input.
     - ``system``: the first level is judged from DONE, through PARK falling.
   * - DR7
     - Three settling cycles a bit leave 17 to 50 nA of the bit-4 step
       unsettled at the deciding vote.
     - medium
     - Settling follows the bit's weight: 2, 10, 8, 6, 5 and 4 cycles for
       bits 5 to 0.
     - ``calib`` vote tallies. The logic testbench has offsets 0.01 nA either
       side of the bit-4 threshold, on the model, which has no settling. No
       transistor run with an offset 15 to 30 nA past that threshold was
       made; the calibration samples' residuals are the only cover on
       transistors.
   * - DR8
     - The CI budget left out trim, delay, model, noise, stability and the
       fault reruns.
     - medium
     - Budget re-tallied, bisection steps from their own operating points,
       long sweeps as make targets.
     - Bench times recorded in the datasheet from a whole sign-off run.
   * - DR9
     - ``pfet_01v8`` needs 1.0 to 1.1 V of gate drive at long lengths. A plain
       diode load leaves the Wilson output below X at ss, 1.62 V, -20 C.
     - high
     - The diode load's gate is driven one NMOS Vgs below OUT by a follower.
     - ``stability`` operating-point lines, ``system`` at ss_cold.
   * - DR10
     - DONE rises while the input still recovers from parking, and a bench
       that judges only the last 8 decisions of a level misses it.
     - high
     - DONE rises 10 cycles after PARK falls, and the system bench holds its
       first level static through calibration and judges every decision
       from DONE to the end of that level.
     - ``system`` (the first level).
   * - DR11
     - A delay bench that times an isolated first edge gives the same figure
       at 250 and 500 MHz, and hides a slow reset of the latch.
     - medium
     - CLK stops high after an opposite decision, then falls for exactly half
       a period before the timed edge.
     - ``delay`` at 250 and 500 MHz.
   * - DR12
     - The search's settling lag and the copy error take the residual past
       25 nA on some samples.
     - high
     - Two more settling cycles for bits 4 to 0 (2, 10, 8, 6, 5 and 4 for
       bits 5 to 0, 97 cycles to DONE), TRIM held at 100000 during reset.
       The copy pair keeps 4000 um2 a device, because the residual now
       meets its limit at every corner.
     - ``calib`` row residual_offset, 8 samples at each corner: 18.5 nA at
       worst on the schematic.
   * - DR13
     - A recalibration with a short reset starts the search on a copy mirror
       whose gate has not settled, because no run shows the copy's turn-on.
     - high
     - ``copy_turnon`` goes from normal operation into reset with CLK
       stopped and prints the copy's settling time, the later of the
       current to 1 % and PA - PB to 1 nA. It is 9.2 to 10.8 us over eight
       samples at each corner, and the datasheet gives a minimum reset width
       of 20 us.
     - Project row copy_turn_on (at most 20 us) at every corner.
   * - DR14
     - ``XM3`` of ``bs_wilson`` has its body on its source X. In SKY130 an
       NMOS body apart from the substrate exists only in an isolated p-well,
       so a layout with M3 in the substrate fails LVS on the body.
     - high
     - Each core M3 is drawn in its own p-well inside a deep n-well, ringed
       by an n-well tie to VDD, with a p-tap on that stage's X. The replicas
       ``XMD3`` and ``XMC3`` of ``bs_trim`` stay schematic and each needs an
       island of its own when drawn.
     - LVS of ``bs_core`` in ``signoff/core.toml`` (each M3's body on its
       own X).
   * - DR15
     - The front end's settling and overload recovery are printed, never
       held, so a drawn core with more capacitance could slow them with no
       row failing.
     - medium
     - Project rows settle_cycles (at most 13) and recovery_cycles (at most
       16) at every corner, and the ``frontend`` AC bench for bandwidth and
       group delay in the datasheet.
     - ``system`` at every corner on the extracted core; ``frontend`` run by
       ``signoff sim``.
   * - DR16
     - ``benches/trim_block.sp`` was used by no configuration and named an
       absolute path to the kit.
     - low
     - Removed.
     - None needed.
   * - DR17
     - With no mismatch, decisions near zero input alternated at ss_hot and
       ss_cold.
     - medium
     - Measured with the ``band`` bench at every corner: at most 1.95 nA
       (ss_hot) on the extracted core, at most about 0.15 nA on the
       schematic. The cause is kickback held on LP and LN. The band is far
       below the residual limit, so no circuit change was made.
     - ``band`` run by ``signoff sim`` (datasheet, section 5.7).
   * - DR18
     - The whole CI run was 140 CPU-min before the drawn core, the model,
       the logic's benches and flow and four faults, which would exceed
       180 CPU-min on a 2-core machine.
     - high
     - Trip points bisected from brackets, the trip deck altered in place,
       KLU, the calibration stopped at DONE, and a 20 ps step limit in the
       delay bench. The calibration bench stays above its 60 CPU-min target
       (bolt-sense: failures, section 14).
     - The CPU table of the datasheet, section 9, from the whole run.
   * - DR19
     - ``signoff`` renames probes below a drawn cell only for its instances
       in the deck, so the stability bench's test current into
       ``xdut0.xcore.xwa.x`` would land on a new floating node.
     - high
     - The stability bench places ``bs_bias``, ``bs_trim``, ``bs_core`` and
       ``bs_buffer`` at its own top level. VA, VB, LP and LN are labelled in
       the core's top cell for the benches that probe them.
     - ``stability`` on the extracted core at every corner.
   * - DR20
     - Once the core is drawn, a circuit fault patched into a drawn block's
       schematic alone changes nothing that is simulated.
     - high
     - The circuit fault sits in ``bs_trim``, which stays schematic, and the
       layout fault patches the layout script and is remade by ``make``.
     - Faults ``trim_msb_complement`` (trim_range) and ``core_nb_via``
       (LVS of ``bs_core``).
   * - DR21
     - A crossing kept as a new corner would make six locked rows binding
       there, at about 20 CPU-min.
     - medium
     - The fast-hot-low crossing is the project row trim_range_ff_hot_low on
       ``ff_cold`` with temperature and supply moved. The passive crossings
       were shown once to change nothing.
     - That row; the crossings table of the datasheet, section 5.6.
   * - DR22
     - The clamp's replica ``XMLR`` of ``bs_wilson`` is one pfet of w=4,
       while the load it copies is drawn and listed as two fingers of w=2,
       which carry 1.4 times its current at the same gate voltage; the
       comment still called it the load's twin.
     - low
     - The clamp now holds the load near 0.4 uA instead of 0.3 uA, a fifth
       of its 2.2 uA, and the recovery rows hold with it, so the replica
       was kept and its comment gives the ratio (bolt-sense: failures,
       section 16).
     - Operating points of both forms at tt, ss and ff (scratch decks);
       recovery_cycles at every corner on the extracted core.
   * - DR23
     - The crossings table of the datasheet came from a configuration that
       was not committed, and ``make test`` ran every configuration found
       in ``signoff/``.
     - medium
     - ``signoff/crossings.toml`` and ``make crossings`` are committed, and
       ``make test`` names its two configurations.
     - ``make crossings`` on the design of this commit gave the figures of
       the datasheet, section 5.6; ``.ci/run``.
   * - DR24
     - The model's delay law is fitted at 0.3, 1 and 3 uA, but the
       preamplifier leaves its linear range above about 0.3 uA (0.6 to
       1.2 V of latch input imbalance at 1 and 3 uA, ss_cold), so the
       fitted tau is not the latch's small-signal constant and the model
       reads the 0.1 uA delay low by up to 10 %.
     - low
     - None in the circuit. The datasheet gives tau as an effective figure
       and the imbalances beside it; the error stays within the row's 20 %.
     - Row model_delay at every corner on the extracted core.
   * - DR25
     - The residual row is noiseless. With the noise of the noise row acting
       on the votes, the model's search leaves more than 25 nA on a few
       percent of parts, because a bit whose margin is within the noise can
       go either way.
     - medium
     - None within the 100-cycle limit: 97 cycles are used, and eight more
       votes a bit would take 48 more. The datasheet gives the distribution
       and the error rate with noise (sections 5.3 and 5.4).
     - ``make records`` from the whole run's block figures.
   * - DR26
     - The logic bench's noisy cases allow Iu + 67.9 nA, which a search with
       a majority of four also meets, and noiseless votes are eight to none.
     - medium
     - Scripted tallies of 3, 4, 5 and 6 votes in each bit's window.
     - Fault ``logic_majority_four``, caught by the six checks of four votes.
   * - DR27
     - A circuit fault must move a figure of the model, but the model refits
       t0 and tau on whatever circuit it is given.
     - medium
     - The fault adds copies to the DAC's PB reference in ``bs_bias``,
       which stays schematic: three in the first release (30/33 of the
       unit's current), ten since Iu was raised (30/40).
       The model bench's Iu moves with it and trim_range catches it
       (the whole run of the datasheet, section 9).
     - Fault ``bias_pb_extra_copies`` (row trim_range).
   * - DR28
     - The offset before trim is met inside the trim range on every fixed
       sample, by 4.2 nA at ff_cold, but the eight samples give an rms
       spread of 225 nA there against a range of 553 nA, so a normal
       distribution puts about 1.4 % of parts outside the range.
     - medium
     - None in this design. A wider range needs a larger Iu, which widens
       the residual, and a smaller spread needs a larger latch, which slows
       the decision. The datasheet gives the fraction at every corner.
     - ``make records`` (datasheet, section 5.3); row pretrim_in_range on
       the fixed samples.
   * - DR29
     - On 40 seeds that the configuration does not use, the offset before
       trim had a sigma of 287 nA at ff_cold and 206 nA at tt, and two of 40
       parts at ff_cold lay outside the trim range. The datasheet put the
       latch first, but the Wilson stage held most of the variance.
     - high
     - A contribution table by device group at tt and ff_cold (datasheet,
       section 5.3), then a larger follower, follower sink and bleed, the
       preamplifier's loads biased for a gain near 5 at every corner, and
       Iu raised from 8.6 to 9.6 nA. The 40 fixed samples give 129.9 nA at
       tt and 146.7 nA at ff_cold, a 4.6th and a 4.2nd of the trim range.
     - Project rows offset_sigma_tt and offset_sigma_ff_cold (40 samples,
       a quarter of the range). One set of 40 other seeds at ff_cold
       (``--seed 11``, outside CI) gave 150.8 nA with every sample inside the
       range; the residual on those seeds was not run.
   * - DR30
     - The load's level shifter ``XMF`` (w=2, l=1) moved the trip point by
       14.3 nA a millivolt and was in no budget; its pair alone gave about
       80 nA.
     - high
     - Follower and its sink at 16 um2 each (w=8, l=2 and w=4, l=4), the
       clamp's replica follower alike. The pair now gives 18 to 21 nA on the
       schematic. The followers are still drawn one a stage, not as an
       interleaved pair.
     - ``make contributions`` (datasheet, section 5.3).
   * - DR31
     - The model took the eight votes of a bit as independent, while the
       front end's bandwidth of 14.6 to 22.2 MHz correlates votes 4 ns apart
       by 0.57 to 0.69.
     - high
     - The votes see a first-order noise process of unchanged rms,
       correlated by exp(-2 pi f_bw T) with f_bw from the model bench at each
       corner, and the records use it. Parts beyond 25 nA with noisy votes
       stay above the 1 % target (datasheet, section 5.3).
     - ``tests/test_model.py``: zero correlation repeats the independent
       search draw for draw, full correlation makes the majority as wrong as
       one vote. ``make records``.
   * - DR32
     - At a continuous 1 GHz clock (tt, 0.1 uA) 16 of 48 decisions were
       wrong, because XP and XN reached only 1.69 V in the 0.5 ns low phase.
     - high
     - Resets of 1.5 um on XN and XP and 0.75 um on P and Q, skewed
       isolating inverters and a wider NAND stage.
     - ``clock_1ghz`` bench, project rows clock_1ghz, clock_1ghz_judged and
       delay_1ghz (stretch).
   * - DR33
     - The latch's cross-coupled pairs sat in wells of 126 and 60 um2, with no
       guard ring and one shared rail, and copying one side's wiring onto the
       other moved the trip point by 7 nA at tt.
     - high
     - Mirror-image wells of 70.5 um2, separate Wilson and latch rails joined
       at the ports, a guard ring round the latch part, two cuts where the
       latch lands on its rails. Interleaved pairs and the clock on the
       centre line were drawn and not kept (bolt-sense: failures, sections 24
       and 25).
     - ``make symmetry`` (datasheet, section 8), DRC and LVS of ``bs_core``.
   * - DR34
     - The extraction's delay lay on XN, XP and the output chain, not on LP
       and LN as the datasheet said.
     - medium
     - Faster output chain, and the datasheet gives the measured shares.
       The delay at ss_cold is below the 0.95 ns target.
     - Rows delay and core_delay.
   * - DR35
     - t0 and tau were fitted at 0.3, 1 and 3 uA, where the preamplifier
       saturates, and the model read 16.8 % fast at 0.05 uA, ss_cold.
     - medium
     - Fit at 0.035 and 0.3 uA, checked at 0.05, 0.1 and 0.2 uA, none
       fitted, both directions.
     - Project row model_span (10 %); row model_delay.
   * - DR36
     - A 5 MHz sine is decided against the input 3 cycles earlier at tt and 4
       at ss_hot, and slices of a flash at different IREF differ too.
     - medium
     - The frontend testbench prints the latency in clock cycles, and the
       datasheet gives it against corner and IREF from 3.75 to 8.25 uA.
     - ``frontend`` testbench and ``make latency`` (datasheet, section 5.8);
       no row.
   * - DR37
     - The extracted wiring is the same at every corner, because a corner's
       res and cap keys select only the kit's passive models.
     - medium
     - The datasheet says so, and ``make wiring`` scales the core's wiring by
       the kit's high-capacitance factors and runs the delay at ss_cold.
     - ``make wiring`` (``signoff/wiring.toml``, ``benches/scale_wiring.py``
       and its tests), outside CI.
   * - DR38
     - One corner of ``system`` took 7 to 8 minutes on an idle machine, and
       loaded four times over ff_cold passed the 30-minute time-out.
     - medium
     - ngspice's trtol restored to 7 under the same 20 ps step limit, and the
       small steps held 21 cycles instead of 24, with the same 108 judged
       decisions.
     - The run's own timings in the datasheet's CPU table (section 9).
   * - DR43
     - A spread of a 4.5th of the range leaves nothing beside the Wilson
       mirror, which gives about 110 nA for both stages at 80 um2 and whose
       area and gm/Id are held by the input's settling and V(AIN).
     - high
     - The mirror was left as it was. The rest came out of the follower,
       bleed, load, preamplifier and latch, and Iu was raised only to 9.6 nA,
       because at 10.2 nA the residual reached 24.5 nA (bolt-sense: failures,
       section 31). The rows hold a quarter of the range; the 4.5th is met
       at tt and missed at ff_cold.
     - ``make contributions``; rows offset_sigma_tt, offset_sigma_ff_cold
       and residual_offset.
   * - DR45
     - A 1 us supply ramp and a 20 us reset hold left PB near VDD, and the
       search ended at code 63.
     - high
     - DAC units and their PB copies cut from 60 to 7 um2.
     - Rows powerup_code_step, powerup_residual, powerup_bias.
