# homogain-column

homogain is a column correlated-double-sampling (CDS) amplifier for a CMOS
image-sensor readout on IHP SG13G2. A switched-capacitor stage with a gain of 1,
2, 4 or 8, set by a two-bit gain pin, is built around a single-ended telescopic
OTA whose two cascodes are regulated by booster amplifiers. A beta-multiplier with an rsil resistor and a start-up circuit
biases the channel, four phase drivers turn the sequencer's 1.2 V phases into
3.3 V transmission-gate drives, and a test-injection mode lets a production
tester measure gain and offset without light. The analog channel uses sg13_hv
devices only and runs from 3.0 to 3.6 V over -20 to 85 C. The channel is one
column of a bank of 512 columns at a 20 um pitch, which shares one bias
generator and the reference and test levels along the row.

```
 pixel (SF + column RC) ── COL ── S_COL ──┐
 tester level VTA ─────────────── S_TA ──┼── BP ──┤├ Cs 1 pF ── SN ──┬── SEL_k ──┤├ Cf_k ── CFB_k ──┬── VOUT_k ──┬── VOUT ── next stage
 tester level VTB ─────────────── S_TB ──┘                           │  (groups k = a, b, c, d     └── REF_k ─── VREF
                                                                     │   of 1, 1, 2, 4 units)                   │
                                                                     ├───────────── S_RST ──────────────────────┤
                                                                     └── (-) ota (+) ── VREF 1.2 V
                                   booster_n on the NMOS cascode, booster_p on the PMOS cascode
 bias: beta-multiplier, rsil, start-up ──> VBN VBP VCN VCP VRN VRP
 CLK ──> cds_sequencer ──> PH_RST PH_COL PH_TA PH_TB ──> phase_driver x4 ──> switch gates
 GAIN1 GAIN0 ──> decoder ──> SEL_k;  S_RST ──> delay taps ──> REF_k, then VOUT_k of the selected groups

 bank: bank_bias ── 16 group currents ──> group_bias ──> 32 x homogain_column, 16 groups
       AVDD, AVSS, DVDD, VREF, VTA, VTB and the four phase lines run along the 10.24 mm row
```

Cs is 8 units of 125 fF and Cf an array of 8 such units in groups of 1, 1, 2
and 4. The gain pins select the groups (Cs/Cf = 8, 4, 2 or 1), and an unselected
group is parked with both plates at VREF. In the reset phase S_RST closes, so
the OTA sits in unity feedback while Cs samples the column's reset level, and
the selected groups' output-side plates (CFB) sit at VREF, so Cf stores the
OTA's offset. A few nanoseconds after S_RST opens, CFB moves from VREF to VOUT,
break before make, from delay taps in the column. When the pixel transfers, the
column falls by the signal and the charge moves onto Cf, so VOUT = VREF + G
(Vreset - Vsignal). The offset cancels, and what remains is the charge that
S_RST leaves on the summing node, most of which half-size dummies on SN take
back. In test mode S_COL stays open and S_TA and
S_TB place the two tester levels onto Cs. Every row of the specification is
judged at gain 4.

## Results

The OTA is drawn as three cells (ota_branch, booster_n and booster_p), each
extracted with its wiring capacitance and simulated in place of its schematic.
The bias, the CDS stage with its Cf array and the phase drivers are simulated
from their schematics with estimated wire loads. Every figure below is from
the CI run of commit 6d8f865 (`.ci/run` from a fresh clone with an empty
HOME, on 8 cores, on 2026-12-26), which ran `signoff run` on both
configurations: signoff/ota.toml and signoff/homogain.toml both ended in
SIGNOFF PASS, and
`signoff/pending` held no row of a sign-off check. Every row of the channel and of the bank is met at
gain 4. Two stretch rows of the other modes, which gate nothing, are unmet:
the noise at gain 1 and the column gain match at gain 8 (below the table). Each figure is the worst value over the corners tt (3.3 V, 27 C), slow
(ss, 3.0 V, -20 C) and fast (ff, 3.6 V, 85 C), at both temperature ends where
the row asks for them. The locked gain rows at the ends of the range are judged
over 10 fixed-seed mismatch samples at tt only, so two rows of the project's
own hold the same limit at every corner. doc/datasheet.rst gives every row with
its typical value.

| figure | limit | worst | where | from |
|---|---|---|---|---|
| channel gain, nine-level ramp, typical | 3.96 to 4.04 | 4.000 | tt | extracted OTA |
| channel gain, every corner | 3.92 to 4.08 | 4.000 | slow | extracted OTA |
| gain in each mode (1, 2, 4, 8) against nominal | 1 % at most (own row) | 0.0073 % | slow | extracted OTA |
| 0.1 % settling of a 1 V step at gain 8 | 1000 ns at most (own row) | 487 ns | slow 85 C | extracted OTA |
| phase margin at gain 1, amplify phase | 60 deg at least (own row) | 86.9 deg | fast -20 C | extracted OTA |
| phase margin at gain 1, reset phase | 60 deg at least (own row) | 80.9 deg | fast 85 C | extracted OTA |
| input-referred noise at gain 1, estimate | 250 uV at most (own stretch row) | 283 uV, unmet | slow 85 C | extracted OTA |
| input-referred noise at gain 8, estimate | 250 uV at most (own stretch row) | 145 uV | fast 85 C | extracted OTA |
| test-mode gain against normal gain at gains 1 and 8 | 0.5 % at most (own row) | 0.021 % | tt, gain 1 | extracted OTA |
| column gain match at gain 1, 30 samples | 0.1 % sigma/mean (own stretch row) | 0.053 % | tt | extracted OTA |
| column gain match at gain 8, 30 samples | 0.1 % sigma/mean (own stretch row) | 0.133 %, unmet | tt | extracted OTA |
| INL of the nine-level ramp | 0.1 % FS at most | 0.0003 % FS | slow | extracted OTA |
| OTA gain at VOUT = 1.8 V, in the channel's bench | 80 dB at least | 129.4 dB | slow 85 C | extracted OTA |
| OTA gain at VOUT = 1.2 V, every corner | 74 dB at least (own row) | 125.2 dB | fast 85 C | extracted OTA |
| OTA gain at VOUT = 1.2 V, 10 samples | 74 dB at least | 128.5 dB | tt 85 C sample 5 | extracted OTA |
| OTA gain at VOUT = 2.4 V, every corner | 74 dB at least (own row) | 103.9 dB | slow -20 C | extracted OTA |
| OTA gain at VOUT = 2.4 V, 10 samples | 74 dB at least | 108.0 dB | tt -20 C sample 7 | extracted OTA |
| phase margin, amplify phase | 60 deg at least | 93.3 deg | fast 85 C | extracted OTA |
| phase margin, reset phase | 60 deg at least | 79.3 deg | fast 85 C | extracted OTA |
| booster_n loop, OTA alone | 45 deg at least | 65.7 deg | fast -20 C | extracted OTA |
| booster_p loop, OTA alone | 45 deg at least | 60.9 deg | fast -20 C | extracted OTA |
| booster_n loop in the CDS loop, amplify | 45 deg at least (own row) | 65.4 deg | fast -20 C | extracted OTA |
| booster_n loop in the CDS loop, reset | 45 deg at least (own row) | 65.2 deg | fast -20 C | extracted OTA |
| booster_p loop in the CDS loop, amplify | 45 deg at least (own row) | 60.6 deg | fast -20 C | extracted OTA |
| booster_p loop in the CDS loop, reset | 45 deg at least (own row) | 60.6 deg | fast -20 C | extracted OTA |
| bias start-up after the supply ramp | 20 us at most | 0.19 us | slow 100 ns ramp | extracted OTA |
| 0.1 % settling of a 1 V step | 1000 ns at most (600 ns stretch) | 408 ns | slow 85 C | extracted OTA |
| input-referred noise, estimate from .noise plus kT/C | 250 uV at most (180 uV stretch) | 166 uV | slow 85 C | extracted OTA |
| test-mode gain against normal gain | 0.5 % at most | 0.024 % | slow | extracted OTA |
| power, both supplies | 500 uW at most | 316 uW | tt | extracted OTA |
| input-referred offset after CDS, 10 samples | 2.5 mV at most (own row) | 290 uV | tt sample 9 | extracted OTA |
| input-referred OTA offset without CDS, 10 samples | 25 mV at most (own row) | 4.00 mV | tt sample 2 | extracted OTA |
| model against transistors, nine settled outputs | 2 mV at most | 0.43 mV | tt | model and extracted OTA |
| gain of the model from its block runs | 3.92 to 4.08 (own row) | 4.000 | fast | model |
| logic bench failures, sequencer around the model | 0 | 0 |  | model and RTL |
| unknown sequencer outputs after reset, Icarus | 0 | 0 |  | RTL |
| routing violations of the sequencer | 0 | 0 |  | routed sequencer |
| worst setup or hold slack, slow corner, 5 % derate | 0 ns at least | 0.272 ns | ss, 1.08 V, 125 C Liberty | routed sequencer |
| worst setup or hold slack, fast corner, 5 % derate | 0 ns at least | 0.115 ns | ff, 1.32 V, -40 C Liberty | routed sequencer |

The three rows of the routed sequencer come from a later run of `make flow`
on the sequencer with its gain input (commit fbb55a6, 219 cells), not from
that CI run. Both worst slacks are hold slacks.

The planted faults are caught in the same runs: booster_p with its inputs
swapped fails ota_gain_mid (-93.8 dB at fast, -20 C), Cf built of three units fails the
model's gain (2.667), the decoder selecting gain 8's unit for gain 2 fails
the gain of each mode (20.0 % at tt), one finger of the input pair joined
to the wrong drain fails LVS of ota_branch, S_TB closing one clock before S_TA
opens fails the logic bench (158 failures), the sequencer's gain pins
following the gain input in the middle of a row fail the logic bench (252
failures), and the bank's fault below fails the held bank's current match
(36.4 %).

The gain-1 noise estimate is over the gain-4 bar because its reset sample
holds kT/C on Cs, all eight Cf units and Cp, and reaches the input at a gain
of 1. The gain match at gain 8 rests on one 125 fF Cf unit against the two
that gain 4 averages. doc/design_notes.rst gives both, and the datasheet's
table of the gain modes gives every mode's figures with their runs. The
model's INL at every gain over that gain's input range (`make model-inl`,
doc/model_inl.rst) is below 1e-7 % FS, because the model has no term that
bends its transfer. A later fault, gain pins that follow
the gain input at every clock, fails the logic bench with 252 failures in
a run of the bench with the patch applied to a copy of the sources (commit
ab1c6e1), where the early S_TB fault gave 158.

The noise figure is an estimate from .noise plus kT/C, not a periodic noise
analysis. It is the noise of the charge that the summing node keeps when S_RST
opens, on Cs, on the selected Cf (whose output-side plate sits at VREF in reset)
and on Cp, and of the voltage that the next stage's capacitor holds, each
referred to the input by the gain that its bench measures. The offset is
untrimmed. Over the 10 fixed-seed samples of the offset testbench at typical,
referred to the input, its mean is -1.30 mV and its standard deviation 2.18
mV before CDS (the OTA's own offset), and 205 uV and 67 uV after CDS: Cf
stores the OTA's offset in reset, and what remains is the charge that S_RST
leaves on the summing node.

The real-number model (model/homogain_channel_model.sv) takes the same phase
and gain pins as the transistors. The model bench builds its parameters at each
corner from block runs on the same netlist (Cs, and each mode's Cf and the rest
of its summing node, Cp, from AC runs of the four modes in one deck, the OTA's
gain from its operating point, the time constant, slew limit and zero-row
offset from a 1.4 us step at gain 4), replays the pins and column of its own
transistor ramp into it and compares the nine settled outputs. The time
constant of another mode scales as 1/beta, and the output offset is the charge
that S_RST leaves on the summing node (QOS_C) over the mode's Cf. In the run
above, the model bench's block runs at tt give Cs 999.9 fF, Cf 250.0 fF, Cp
110.6 fF at gain 4, a time constant of 18.1 ns, a slew limit of 30 V/us and an
output offset of 0.32 mV. A later model_gain run at tt (`signoff sim
signoff/homogain.toml model_gain --corner tt`) gives Cf of 999.9, 499.9, 250.0
and 125.0 fF and Cp of 151.7, 119.7, 110.6 and 105.3 fF at gains 1, 2, 4 and 8,
so a parked group adds a few fF of switch junctions to the summing node.
The booster doublet leaves at most 28 uV of a 1 V step after eight time
constants (tt), under 1/35 of the 0.1 % band, so the model leaves it out. Records too long for CI run on the model with
`make model-records`, whose results are in doc/model_records.rst (a 1,001-level
linearity sweep and 1,000 seeded rows of noise and offset), and `make
model-inl`, whose INL at every gain over that gain's input range is in
doc/model_inl.rst. The datasheet,
doc/datasheet.rst, is written by hand around tables and plots that `make
datasheet` generates from the same runs.

### Column bank

The bank is 512 columns at a 20 um pitch in 16 groups of 32. The bank bias at
the near end sends one cascoded 22 uA current to each group, and each group
regenerates its bias lines on its own rails, so the rails' drop of up to about
0.1 V at the far end moves the bias with the columns (doc/design_notes.rst,
Bias distribution of the bank). Each column carries 10 pF of MIM decoupling
across its rails, and its gain pins come from the row's two gain lines, tied to
gain 4 in every bench. The bank's testbenches hold three explicit columns
(near, far and a far dark column) and the other 509 lumped at four points, with
the rails and lines as ladders of the metal's maximum sheet resistance and its
temperature coefficient, and VREF, VTA and VTB from 10 ohm tester sources with
the row's own decoupling (1.05 nF on VREF, 264 pF on each test level). The
figures are from the same run, worst over the corners that each row names
(every corner unless the table says otherwise).

| figure | limit | worst | where |
|---|---|---|---|
| column gain match, sigma/mean of 30 samples | 0.1 % at most | 0.079 % | tt |
| column offset after CDS, sigma of 30 samples, input-referred | 0.5 mV at most | 42.6 uV | tt |
| far column's supply current against the near one's, step row | 2 % at most | 0.63 % | fast |
| the same, bank held in reset (the planted fault's bench) | 2 % at most | 0.42 % | tt |
| far column's offset after CDS against the near one's | 0.5 mV at most | 365 uV | fast |
| 0.1 % settling of a 1 V step, every column stepping | 1000 ns at most | 310 ns | slow |
| crosstalk onto the dark column, at the output | 0.3 mV at most | 11.0 uV | slow |
| power per column with its share of the biases | 500 uW at most | 237 uW | tt |
| row noise over the column's noise estimate, far column | 0.1 at most | 0.042 | fast 85 C |
| test-mode gain against normal gain, worst explicit column | 0.5 % at most | 0.0032 % | tt |
| far column's current within 5 % after a 100 ns supply ramp | 20 us at most | 1.32 us | slow 100 ns ramp |
| the same after a 100 us supply ramp | 20 us at most | 0.00 us | tt 100 us ramp |

The column offset spread was the OTA's own offset while S_RST shorted Cf: 576
uV, following the offset before CDS with a correlation of 0.999. With Cf
storing the offset it is 42.6 uV, and `make bank-records` finds a
correlation of 0.095 between the offsets before and after CDS over the same 30
samples (doc/bank_records.rst). The row noise runs at fast and 85 C only, where
a run of every corner gave its largest figure, and the 100 us start-up ramp at
tt only, both to save CPU time. The planted fault of the bank, the far group's
regenerator referred to the bank bias's ground, fails the held bank's current
match (36.4 %). `make bank-records` runs a row of 1,000 columns on the model
with the measured spreads and writes doc/bank_records.rst and the profile
below.

![Flat-field profile of 1,000 columns on the model](doc/bank_profile.png)

![OTA cells: ota_branch, booster_n and booster_p](doc/ota_layout.png)

`signoff/pending`, which CI prints, lists every open item. No sign-off check
is open. Its rows, under keys of the project's own, are the faults of the
design review that are not yet built in full (B1, C1, C2 and M4), the
standby mode and the cells of the drawn column. Each
block's shortest testbench, bank_step among them, was also run at the 16
crossings of the operating ranges, outside CI (`make crossings` on commit
9d3919e), and doc/crossings.rst gives what each run gave. Every row is met
there: the near-far offset is 315 uV at ff, 3.0 V, -20 C with DVDD at 1.32 V,
where the bank before the array gave 541 uV, and 319 uV at worst (sf, 3.6 V,
-20 C).

## Commands

Run the nine-level ramp through the whole channel at typical:

```
make ramp
```

Run the tests (the measurements' unit tests and the sequencer testbench):

```
make test
```

`make signoff` runs every check of both sign-off configurations, and `.ci/run`
does what CI does: it installs the packages, builds the sequencer and the OTA's
layout, runs the tests and then `signoff run` on every configuration in
`signoff/` at once. Other targets:

| target | what it does |
|---|---|
| `make layout` | draws the three OTA cells into build/layout/ (the GDS is never committed) |
| `make rules` | runs the project's own LU.b and wide-metal spacing measurement on them |
| `make layout-png` | redraws doc/ota_layout.png from the GDS |
| `make margins` | prints each OTA device's saturation margin on the schematic at tt, slow and fast |
| `make crossings` | runs each block's shortest testbench at the crossings of the ranges and rewrites doc/crossings.rst |
| `make logic` | runs the sequencer's testbench around the channel model and its reset test in Icarus |
| `make flow` | takes the sequencer through the stock OpenROAD flow and prints its violations and slacks |
| `make flow-png` | redraws doc/sequencer_layout.png from the routed GDS |
| `make model-records` | runs the model's long records at tt and rewrites doc/model_records.rst and its plots |
| `make model-inl` | runs model_gain at tt, then the model's INL at every gain, and rewrites doc/model_inl.rst and doc/model_inl.png |
| `make bank-records` | runs column_match and column_offset over 30 samples at tt, then a row of 1,000 columns on the model, and rewrites doc/bank_records.rst and doc/bank_profile.png |
| `make datasheet` | rewrites the generated tables in doc/datasheet/ and the datasheet's plots from the last `make signoff`; doc/datasheet.rst itself is written by hand |
| `python3 -m homogain.tester RECORD` | prints gain and offset from a tester's record of test-zero and test-step rows, of one channel or of several columns of a bank (format in doc/datasheet.rst, Production test) |
| `python3 benches/models/make_lumped.py` | rewrites benches/models/lumped_columns.sp, the bank's lumped columns, after a change to the blocks that it copies |

## CI time

Every bench prints the CPU time of its simulations (cpu_s). One channel
transient with the Cf array and its drivers was timed at tt before any row was
added: the offset bench's row with bench-source phases took 7.6 CPU s with the
array against about 4 s before it (4.1 s in a development run whose CFB
switches were driven by ideal logic), and a co-simulated row 54.9 s against
33.7 s. From that the channel's benches whose
point is not the logic (settle, offset, the model's own transistor ramp) take
their phases from bench sources in the sequencer's timing through the same kit
buffers, settle holds its signal phase for 2 us instead of 5, the gain of each
mode comes from operating-point and AC runs, and the co-simulated sequencer of
the ramp, the test-mode bench and the power bench takes its clock straight from
the bench source (doc/design_notes.rst, Co-simulated benches slowed by the
clock's input buffer).

The gain modes added their rows inside the existing runs. In the CI run above
settle took 2.2 CPU minutes with its gain-8 row (1.3 before), loop 2.0 with
gain 1 (1.6), noise 1.0 with gains 1 and 8 (0.6), column_match 3.9 with gains
1 and 8 over its 30 samples (2.9), testmode 5.9 with its two runs at gains 1
and 8 at tt (3.7), model_gain 1.2 with its per-mode capacitor runs (1.1), and
the logic bench with every gain 0.01. To pay for them the held bank of bank_dc
and the 100 ns ramp of bank_startup solve with KLU, about twice as fast as
ngspice's own Sparse 1.3 on those runs (doc/design_notes.rst, Bank benches
too slow for the modes' rows).

In that run the benches took 112.1 CPU minutes at every corner together,
within the 180 of the budget. The bank's took 78.5: bank_step 24.3 (three
corners), bank_startup 15.6 (the 100 ns ramp at three corners and the 100 us
ramp at tt), bank_noise 14.9 (fast, 85 C), bank_test 13.3 (tt), column_offset
4.3 and column_match 3.9 (30 samples each) and bank_dc 2.1 (tt). The
channel's took 33.6: ramp 6.6, testmode 5.9, model 3.3, startup 2.5,
boost_loops_cds 2.4, settle 2.2, loop 2.0, ota_gain 1.9, offset 1.4, the flow
1.3, gain_modes 1.2, model_gain 1.2, noise 1.0, power 0.5, boost_loops 0.2
and the logic bench under 0.1. The six planted faults reran their short
benches in 5.7 CPU minutes, and the OTA's configuration took 0.4. `.ci/run`
from the fresh clone, with its installs, build, tests and both configurations
at once, took 20.3 minutes of wall time (1,217 s) on 8 cores, within the 22.5
minutes that leave a quarter of the 30 in reserve. On a machine with 2 cores
the same 118 CPU minutes of simulation take about an hour, within the 120
minutes in which a CI run lands.

The CI run of fb8989e, from a fresh clone on another machine of 8 cores, was
green but took 35.2 minutes of wall time (2,114 s), and its benches 187.4 CPU
minutes, beyond both budgets. Its benches differ from 6d8f865's only in the
bank's lumped summing nodes and the logic bench's check task, yet the benches
took 1.1 to 1.9 times their CPU time, 1.7 times in all (bank_step 40.9
minutes, ramp 12.6), the faults 9.3 minutes and the OTA's configuration 0.8.
The ramp at tt, run there alone, took 218.8 CPU s. That machine's cores were
slower than the quarter that the reserve allows for. At its speed the 198 CPU
minutes of simulation would take at least 99 minutes on 2 cores.

## Tools

The project needs ngspice (45, with XSPICE and its Icarus co-simulation
library), Icarus Verilog, KLayout (the program, and the klayout module of
Python 3), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys,
Python 3 with numpy and pytest (and matplotlib for `make datasheet`, `make
model-records`, `make model-inl` and `make bank-records`), the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command
`signoff`. Only a run whose last line is `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is on the pending
list.

## Files

| folder | contents |
|---|---|
| spice/ | the channel's blocks, one subcircuit a file: ota.sp (the drawn cells ota_branch, booster_n and booster_p, and the wrapper ota that joins them), bias.sp, cds_stage.sp (Cs, the Cf array with its switches, gain decoder and CFB timing, and the input switches), phase_driver.sp, the core homogain_core.sp (homogain_frame, the channel without its OTA, and homogain_core, with the OTA pins brought out for the loop and noise testbenches) and the top homogain_channel.sp; for the bank, homogain_column.sp (one column without a bias generator), bank_bias.sp (bank_bias and the group regenerator group_bias) and homogain_bank.sp (the bank of the testbenches, with its rail and line ladders) |
| benches/ | one ngspice testbench a figure, the model's block runs in benches/model/, the bank held for its noise testbench in benches/bank_noise/, the bench models (pixel, next stage, reference and tester levels, the gain pins and the DC ties of the other gains' operating points, co-simulated sequencer, bench-source phases of the channel, the channel held in one phase, the three servoed OTAs, the bank's fixtures and row phases, and the generated lumped columns) in benches/models/, and the configurations of the runs outside CI (ota_margins.toml, crossings.toml, datasheet.toml) |
| layout/ | the drawing script of the three OTA cells (draw_ota.py, one module a cell, primitives.py), the project's own rule measurement rule_check.py and the picture script plot_cells.py |
| homogain/ | the measurements (gain and INL, the gain of each mode, settling, phase margin, noise sum, start-up, offset, the bank's figures and row noise), the model benches, records and INL per gain, the bank records, the tester procedure and the datasheet generator |
| model/ | the channel's real-number model |
| rtl/, tb/ | the sequencer, its testbench, the logic bench around the model, the model's replay bench and the shim that ngspice's d_cosim runs |
| flow/ | the sequencer's OpenROAD configuration, constraints, flow script and picture script |
| signoff/ | the sign-off configurations (homogain.toml for the channel, ota.toml for the drawn OTA), the locked limits and the pending list |
| tests/ | unit tests, their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the datasheet with its generated tables in doc/datasheet/, the model and bank records, the design review, the design notes, the crossing table and the pictures |
