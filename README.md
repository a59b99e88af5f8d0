# bolt-sense

bolt-sense is a clocked differential current comparator for the current-mode
flash slices of a wearable ultrasound receiver, on SKY130 at 1.62 to 1.98 V and
-20 to 85 C, clocked at 250 MHz. It compares the current IIN with IREF (both
about 6 uA) on the rising edge of CLK and holds the decision on OUTP and OUTN
for the whole cycle. Its offset is trimmed at power-up by a successive
approximation over a 6-bit current DAC, with both inputs fed from one copy
mirror while the search runs. RST_N must stay low for 20 us after the
supply is up, as after a reset from operation, while the bias rails and the
copy mirror settle.

Each input current is sunk by a modified Wilson stage: an NMOS (lvt) Wilson
mirror whose output branch is fed by a level-shifted PMOS diode load in
parallel with a constant PMOS bleed of 0.63 of the branch current. The load
carries only the remaining 2.2 uA, so its transconductance falls and the
transimpedance rises, by the current ratio of about 2.7 to first order, over a
plain diode load. A clamp keeps about 0.5 uA in the load when the input falls
below the bleed, so the stage does not slew back from VDD after IIN = 0. The
decisions are correct again within 10 cycles of an overload at every corner
(datasheet, section 5.1). A low-gain preamplifier, whose triode loads are
biased from a diode copy so that its gain stays near 5 at every corner,
keeps the latch's kickback off the Wilson outputs.

## 1. Block diagram

The analog part is the SPICE subcircuit `boltsense`; the calibration logic
`bs_cal` is SystemVerilog mapped to `sky130_fd_sc_hd`.

```
            IB --> bs_bias --> NB, PB, PBL

   IIN --+  bs_trim                        bs_core
         +- park steer -> AIN  -> bs_wilson A -- VA --+
   IREF -+  copy PA, PB                               +-> bs_preamp -> bs_latch -- QP, QN --> bs_buffer --> OUTP, OUTN
         +- park steer -> AREF -> bs_wilson B -- VB --+             (StrongARM,
         +- 6-bit steering DAC into AIN or AREF                      NAND SR)
              ^ T[5:0], PARK                                     ^ CLK
              +------------- bs_cal (SAR, majority of 8) <-- OUTP, CLK, RST_N --> DONE, TRIM[5:0]
```

## 2. Results

The table below gives each row of the specification, and the project's own
rows, with its limit and the worst figure over the corners that the row names.
The figures come from the whole runs of `signoff run signoff/boltsense.toml`
and `signoff run signoff/core.toml` on the design of the commit that carries
this table, described in the datasheet, section 9, whose section 4 gives the
same table. "Extracted" means that the bench simulated the core (Wilson pair,
preamplifier and latch) from its drawn and extracted layout, with the trim
DAC, bias and buffers on their schematics. "Model" means the Python model of
the datasheet, section 6, fitted to the extracted core in the same run. Every
binding row is met, the stretch row noise_20 is not reached, and
`signoff/pending` is empty.

| Row | Limit | Worst | Corner | Status | From |
|---|---|---|---|---|---|
| function_tt: wrong decisions after DONE, tt | 0 | 0 of 108 | tt | met | extracted |
| function: wrong decisions after DONE | 0 | 0 of 108 | all four | met | extracted |
| code_frozen: trim code changes after DONE | 0 | 0 | all four | met | extracted |
| power: after calibration, 250 MHz | 0.6 mW | 0.2494 mW | tt | met | extracted |
| delay: 0.1 uA overdrive, 250 MHz | 1.8 ns | 1.009 ns | ss_cold | met | extracted |
| core_delay (core sign-off): the same row on the drawn core | 1.8 ns | 1.008 ns | ss_cold | met | extracted |
| delay_500 (stretch): 500 MHz | 0.9 ns | 0.648 ns | tt | met | extracted |
| residual_offset: after calibration, 8 samples a corner | 25 nA | 13.5 nA | ss_cold, sample 3 | met | extracted |
| pretrim_offset (reported) | none | -189.6 to 145.2 nA | all four | reported | extracted |
| pretrim_in_range: headroom on the offset's side | 0 nA | 417.4 nA | ss_cold, sample 4 | met | extracted |
| cal_cycles: reset release to DONE | 100 | 97 | all four | met | extracted |
| trim_range: smaller direction | 500 nA | 586.6 nA | ss_hot | met | extracted |
| noise: 1 kHz to 1 GHz, estimate from .noise | 80 nA | 23.6 nA (schematic 32.3 nA) | tt | met | extracted |
| noise_40 (stretch) | 40 nA | 23.6 nA (schematic 32.3 nA) | tt | met | extracted |
| wilson_stability: worse PARK state | 60 deg | 63.0 deg | ff_cold | met | extracted |
| model_delay: model's delay at 0.1 uA against the transistors | 20 % | 3.32 % | ss_cold | met | model against extracted |
| logic_bench: failed checks of the cocotb bench of bs_cal around the model | 0 | 0 of 510 | none | met | RTL on Icarus |
| logic_reset: unknown outputs after reset, Icarus | 0 | 0 of 1900 instants | none | met | RTL on Icarus |
| flow_violations: routing, DRC and antenna after the stock flow | 0 | 0 | flow's own | met | routed |
| flow_slack_slow: worst setup and hold slack, 5 % derate | 0 ns | 0.164 ns (hold) | ss, 100 C, 1.60 V | met | routed |
| flow_slack_fast: worst setup and hold slack, 5 % derate | 0 ns | 0.093 ns (hold) | ff, -40 C, 1.95 V | met | routed |
| copy_turn_on (project row): copy settling after PARK rises, 8 samples a corner | 20 us | 10.86 us | ss_hot, sample 3 | met | extracted |
| trim_range_ff_hot_low (project row): ff, 85 C, 1.62 V | 500 nA | 589.5 nA | ff_cold at 85 C, 1.62 V | met | extracted |
| powerup_code_step (project row): code after a power-up against the code nearest the offset | 1 | 0 | all four | met | extracted |
| powerup_residual (project row): residual at that code | 25 nA | 8.5 nA | ss_cold | met | extracted |
| powerup_bias (project row): bias currents at the release after a power-up | 1 % | 0.059 % | ff_cold | met | extracted |
| settle_cycles (project row): after a step of 3 uA or less | 13 | 9 | ss_hot | met | extracted |
| recovery_cycles (project row): after an overload | 16 | 10 | ss_hot | met | extracted |
| offset_sigma_tt (project row): spread before trim, 40 samples | 150 nA | 130.2 nA | tt | met | extracted |
| offset_sigma_ff_cold (project row): the same at ff_cold | 154 nA | 147.3 nA | ff_cold | met | extracted |
| model_span (project row): model's delay at 0.05, 0.1 and 0.2 uA | 10 % | 3.32 % | ss_cold | met | model against extracted |
| noise_20 (project row, stretch) | 20 nA | 23.6 nA | tt | not reached | extracted |
| clock_1ghz (project row): wrong decisions at a continuous 1 GHz clock | 0 | 0 of 48 | tt | met | extracted |
| clock_1ghz_judged (project row) | 48 | 48 | tt | met | extracted |
| delay_1ghz (project row, stretch): delay at 1 GHz | 0.87 ns | 0.658 ns | tt | met | extracted |

The offset-spread rows hold the sigma of 40 fixed samples to a quarter of
the smaller trim range at that corner (602.3 nA at tt, 617.5 nA at ff_cold).
The revision's goal of a 4.5th is met at tt and missed at ff_cold (a 4.2nd),
where the Wilson mirror alone gives about 146 nA on the schematic (datasheet,
section 5.3). The planted faults are caught: `trim_msb_complement` (a copied
inverter line in `bs_trim`) and `bias_pb_extra_copies` (ten extra PB copies in
`bs_bias`, which weaken the model's DAC unit by 30/40) by trim_range,
`logic_majority_four` (a majority of four in `bs_cal`) by logic_bench, and
`core_nb_via` (a missing via in the core's layout) by LVS. The model's
records put no part outside the trim range but 6.8 to 8.2 % of parts beyond
a 25 nA residual with noisy, correlated votes, against a target of 1 %
(datasheet, section 5.3).

signoff's own table of the whole run (`build/signoff/boltsense/spec/table.md`)
words the status of every met row "met on the schematic", the extracted rows
too, and its `values.csv` gives "schematic" as every value's netlist. The netlist that it simulated for `bs_core` in that run is the one that
it extracted, `build/signoff/boltsense/netlists/bs_core.spice`, which opens
with "bs_core, extracted by Magic"; the column "From" above follows that
netlist, and the delay on the schematic beside it (datasheet, section 5.2)
comes from `signoff sim ... --schematic`.

## 3. Use

Two commands do all set-up on a machine (here Debian 13) with the tools
below on the path:

```sh
make demo       # the whole circuit at tt: calibration, then decisions
make test       # unit tests, then sign-off of both configurations
make layout     # the core drawn by Magic into build/layout
make sweeps     # every transistor bench at every corner
make crossings  # the shortest benches at the crossings beyond the corners
make records    # the model's records and the datasheet's curves from a whole run
make datasheet  # records, and the layout picture of the datasheet
make contributions  # offset before trim by device group, schematic, tt and ff_cold
make latency    # the front end's latency against IREF, tt and ss_hot
make wiring     # delay at ss_cold with the core's wiring scaled by the kit's spread
make symmetry   # trip points of the extracted core against its symmetrised wiring
```

`make demo` builds the logic from source, runs the system testbench at the
typical corner and prints the trim code, the number of cycles to DONE, the
wrong and judged decisions and the power. `make test` runs pytest and then
`signoff run` on `signoff/boltsense.toml` and `signoff/core.toml`, and
prints the open items of `signoff/pending`. `signoff/crossings.toml` adds
three corners to the whole comparator's configuration for `make crossings`
alone (datasheet, section 5.6); `make test` does not run it. `make records`
reads the block runs of a whole `signoff run` (by default in
`build/signoff/boltsense`, or `RUN=folder`) and draws the datasheet's curves.

The project needs ngspice 45 with its `vlnggen` script, Verilator, Icarus
Verilog, Magic, Yosys and OpenROAD with OpenROAD-flow-scripts in `$FLOW_HOME`,
Python 3 with numpy, pytest and cocotb, the SKY130 kit under `$PDK_ROOT` and
the `signoff` tool; `make records` also needs matplotlib, which it installs,
and `make datasheet` a Python with the `klayout` module (`$PYTHON_EXE`). `signoff` judges every row of the specification. Only a last line of
`SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failing item
is listed in `signoff/pending`, so the design is not signed off yet.

## 4. Files

The project is laid out as follows.

| Folder | Contents |
|---|---|
| `blocks/` | one SPICE subcircuit a file, sizes explained beside each device |
| `rtl/` | `bs_cal.sv` and its d_cosim wrapper, built by `rtl/cosim.mk` |
| `layout/` | Magic Tcl scripts of the drawn core (`bs_core.tcl` and its two parts) |
| `benches/` | ngspice decks and bench scripts, and the configurations of `make symmetry` |
| `boltsense/` | measurements (`measure.py`), the model (`model.py`) and the libngspice session |
| `flow/` | the stock OpenROAD flow's configuration and SDC for `bs_cal`, and the script that runs it |
| `signoff/` | sign-off configurations (whole comparator, drawn core, crossings, scaled wiring), copies of the locked limits, `pending` |
| `tests/` | pytest tests of the measurements, the model and the flow script; the logic testbench and reset test of `bs_cal` in `tests/logic/`; planted faults in `tests/faults/` |
| `doc/` | datasheet with its plots and their generator, design review, failures |
