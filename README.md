# homogain-column

homogain is a column correlated-double-sampling (CDS) amplifier for a CMOS
image-sensor readout on IHP SG13G2. A switched-capacitor stage with a gain of 1,
2, 4 or 8, set by a two-bit gain pin, is built around a single-ended telescopic OTA whose two cascodes are regulated by
booster amplifiers. A beta-multiplier with an rsil resistor and a start-up circuit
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
S_RST leaves on the summing node. In test mode S_COL stays open and S_TA and
S_TB place the two tester levels onto Cs. Every row of the specification is
judged at gain 4.

## Results

The OTA is drawn as three cells (ota_branch, booster_n and booster_p), each
extracted with its wiring capacitance and simulated in place of its schematic.
The bias, the CDS stage and the phase drivers are simulated from their
schematics with estimated wire loads. The figures below are from one run of
`make signoff` (`signoff run signoff/ota.toml`, then `signoff run
signoff/homogain.toml`). The first ended in SIGNOFF PASS, and the second in
SIGNOFF OPEN, because one row of the column bank (the column offset spread,
below) is unmet and stands in `signoff/pending`. Every row of the channel is
met. Each is the worst
value over the corners tt (3.3 V, 27 C), slow (ss, 3.0 V, -20 C) and fast (ff,
3.6 V, 85 C), at both temperature ends where the row asks for them. The locked
gain rows at the ends of the range are judged over 10 fixed-seed mismatch
samples at tt only, so two rows of the project's own hold the same limit at
every corner. doc/datasheet.rst gives every row with its typical value.

| figure | limit | worst | where | from |
|---|---|---|---|---|
| channel gain, nine-level ramp, typical | 3.96 to 4.04 | 4.000 | tt | extracted OTA |
| channel gain, every corner | 3.92 to 4.08 | 4.000 | slow | extracted OTA |
| INL of the nine-level ramp | 0.1 % FS at most | 0.0002 % FS | slow | extracted OTA |
| OTA gain at VOUT = 1.8 V, in the channel's bench | 80 dB at least | 129.4 dB | slow, 85 C | extracted OTA |
| OTA gain at VOUT = 1.8 V, OTA configuration | 80 dB at least | 129.4 dB | slow, 85 C | extracted OTA |
| OTA gain at VOUT = 1.2 V | 74 dB at least | 125.2 dB (128.5 dB over the samples) | fast, 85 C (tt, 85 C, sample 5) | extracted OTA |
| OTA gain at VOUT = 2.4 V | 74 dB at least | 103.9 dB (108.0 dB over the samples) | slow, -20 C (tt, -20 C, sample 7) | extracted OTA |
| phase margin, amplify phase | 60 deg at least | 94.0 deg | fast, 85 C | extracted OTA |
| phase margin, reset phase | 60 deg at least | 78.5 deg | fast, 85 C | extracted OTA |
| booster_n loop, OTA alone | 45 deg at least | 65.7 deg | fast, -20 C | extracted OTA |
| booster_p loop, OTA alone | 45 deg at least | 60.9 deg | fast, -20 C | extracted OTA |
| booster_n loop in the CDS loop, amplify and reset | 45 deg at least (own rows) | 65.2 deg | fast, -20 C, reset | extracted OTA |
| booster_p loop in the CDS loop, amplify and reset | 45 deg at least (own rows) | 60.6 deg | fast, -20 C, amplify | extracted OTA |
| bias start-up after the supply ramp | 20 us at most | 0.19 us | slow, 100 ns ramp | extracted OTA |
| 0.1 % settling of a 1 V step | 1000 ns at most (600 ns stretch) | 403 ns | slow, 85 C | extracted OTA |
| input-referred noise, estimate from .noise plus kT/C | 250 uV at most (180 uV stretch) | 138 uV | fast, 85 C | extracted OTA |
| test-mode gain against normal gain | 0.5 % at most | 0.023 % | slow | extracted OTA |
| power, both supplies | 500 uW at most | 315 uW | tt | extracted OTA |
| input-referred offset after CDS, 10 samples | 2.5 mV at most (own row) | 0.94 mV | tt, sample 8 | extracted OTA |
| input-referred OTA offset without CDS, 10 samples | 25 mV at most (own row) | 3.46 mV | tt, sample 4 | extracted OTA |
| model against transistors, nine settled outputs | 2 mV at most | 0.35 mV | fast | model and extracted OTA |
| gain of the model from its block runs | 3.92 to 4.08 (own row) | 4.000 | fast | model |
| logic bench failures, sequencer around the model | 0 | 0 of 1084 checks | | model and RTL |
| unknown sequencer outputs after reset, Icarus | 0 | 0 | | RTL |
| routing violations of the sequencer | 0 | 0 | | routed sequencer |
| worst setup or hold slack, slow corner, 5 % derate | 0 ns at least | 0.271 ns (hold) | ss, 1.08 V, 125 C Liberty | routed sequencer |
| worst setup or hold slack, fast corner, 5 % derate | 0 ns at least | 0.114 ns (hold) | ff, 1.32 V, -40 C Liberty | routed sequencer |
| DRC, kit deck, three cells | no violation | none | | layout |
| LVS, three cells | match | 9, 10 and 10 devices match | | layout |
| wiring capacitance, extracted | | 103, 29 and 38 fF (ota_branch, booster_n, booster_p) | | layout |
| LU.b and wide-metal spacing, own script | 0 at most | 0 in each cell | | layout |

The four planted faults are caught in the same runs. booster_p with its inputs
swapped fails ota_gain_mid, Cf built of three units fails the model's gain
(2.667), one finger of the input pair joined to the wrong drain fails LVS of
ota_branch, and S_TB closing one clock before S_TA opens fails the logic bench
(128 failures).

The noise figure is an estimate from .noise plus kT/C, not a periodic noise
analysis. It is the noise of the charge that the summing node keeps when S_RST
opens and of the voltage that the next stage's capacitor holds, referred to the
input. Read at the node voltages, the same runs give 209 uV, which the noise
bench prints as a bound (vn_node_bound_uv). The offset is untrimmed. Over the
10 fixed-seed samples of the offset testbench at typical, referred to the input,
its mean is 0.82 mV and its standard deviation 2.1 mV before CDS, and 0.60 mV and
0.37 mV after CDS.

The real-number model (model/homogain_channel_model.sv) takes the same phase
pins as the transistors. The model bench builds its parameters at each corner
from block runs on the same netlist (the capacitors from an AC run, the OTA's
gain from its operating point, the time constant, slew limit and zero-row
offset from a 1.4 us step), replays the ramp's pins and column into it and
compares the nine settled outputs. In the run above, the model bench's block
runs at tt give Cs 999.9 fF, Cf 250.0 fF, Cp 73.3 fF, a time constant of 17.3 ns, a slew limit of 31 V/us and
an output offset of 1.85 mV. The booster doublet leaves at most 25 uV of a 1 V
step after eight time constants (fast), 1/40 of the 0.1 % band, so the model
leaves it out.
Records too long for CI run on the model with `make model-records`, whose
results are in doc/model_records.rst (a 1,001-level linearity sweep and 1,000
seeded rows of noise and offset, both met). The datasheet, doc/datasheet.rst,
is written by hand around tables and plots that `make datasheet` generates from
the same runs.

### Column bank

The bank is 512 columns at a 20 um pitch in 16 groups of 32. The bank bias at
the near end sends one cascoded 22 uA current to each group, and each group
regenerates its bias lines on its own rails, so the rails' drop of up to about
0.1 V at the far end moves the bias with the columns (doc/design_notes.rst,
Bias distribution of the bank). Each column carries 10 pF of MIM decoupling
across its rails. The bank's testbenches hold three explicit columns (near, far
and a far dark column) and the other 509 lumped at four points, with the rails
and lines as ladders of the metal's maximum sheet resistance and its
temperature coefficient, and VREF, VTA and VTB from 10 ohm tester sources with
the row's own decoupling (1.05 nF on VREF, 264 pF on each test level). The
figures are from the same run of `make signoff`, worst over the corners that
each row names (every corner unless the table says otherwise).

| figure | limit | worst | where |
|---|---|---|---|
| column gain match, sigma/mean of 30 samples | 0.1 % at most | 0.081 % | tt |
| column offset after CDS, sigma of 30 samples, input-referred | 0.5 mV at most | 576 uV (unmet, open) | tt |
| far column's supply current against the near one's, step row | 2 % at most | 0.53 % | fast |
| the same, bank held in reset (the planted fault's bench) | 2 % at most | 0.42 % | tt |
| far column's offset after CDS against the near one's | 0.5 mV at most | 415 uV | fast |
| 0.1 % settling of a 1 V step, every column stepping | 1000 ns at most | 303 ns | slow |
| crosstalk onto the dark column, at the output | 0.3 mV at most | 10.8 uV | slow |
| power per column with its share of the biases | 500 uW at most | 235 uW | tt |
| row noise over the column's noise estimate, far column | 0.1 at most | 0.045 | fast 85 C |
| test-mode gain against normal gain, worst explicit column | 0.5 % at most | 0.0035 % | tt |
| far column's current within 5 % after a 100 ns supply ramp | 20 us at most | 1.32 us | slow 100 ns ramp |
| the same after a 100 us supply ramp | 20 us at most | 0.00 us | tt 100 us ramp |

The column offset spread is the OTA's own offset, carried once to the output and
divided by the gain: over the 30 samples it follows the offset before CDS with a
correlation of 0.999, and that spread (2.9 mV) would have to fall below 2.5 mV,
which needs a larger input pair and mirror in the drawn OTA cells. The row stays
open with its attempts in `signoff/pending`. The row noise runs at fast and 85 C
only, where a run of every corner gave its largest figure, and the 100 us start-
up ramp at tt only, both to save CPU time toward the bank's aim of 40 CPU
minutes (see CI time). The planted fault of the bank, the far group's
regenerator referred to the bank bias's ground, fails the held bank's current
match (36.4 %). `make bank-records` runs a row of 1,000 columns on the model
with the measured spreads and writes doc/bank_records.rst and the profile below.

![Flat-field profile of 1,000 columns on the model](doc/bank_profile.png)

![OTA cells: ota_branch, booster_n and booster_p](doc/ota_layout.png)

Every open item is listed in `signoff/pending`, which CI prints. Each block's
shortest testbench was also run at the crossings of the operating ranges,
outside CI, and doc/crossings.rst gives what each run gave.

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
layout, runs the tests and then `signoff run` on each configuration in
`signoff/`. Other targets:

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
| `make bank-records` | runs column_match and column_offset over 30 samples at tt, then a row of 1,000 columns on the model, and rewrites doc/bank_records.rst and doc/bank_profile.png |
| `make datasheet` | rewrites the generated tables in doc/datasheet/ and the datasheet's plots from the last `make signoff`; doc/datasheet.rst itself is written by hand |
| `python3 -m homogain.tester RECORD` | prints gain and offset from a tester's record of test-zero and test-step rows, of one channel or of several columns of a bank (format in doc/datasheet.rst, Production test) |
| `python3 benches/models/make_lumped.py` | rewrites benches/models/lumped_columns.sp, the bank's lumped columns, after a change to the blocks that it copies |

## CI time

Every bench prints the CPU time of its simulations (cpu_s). In the run above the
benches took 130.8 CPU minutes at every corner together. The channel's: model
30.5 (its ramp is most of it), settle 17.2, ramp 16.0, testmode 7.6, offset 6.6,
ota_gain 2.3, start-up 1.8, the flow 1.5, model_gain 1.5, power 1.2, the booster
loops 1.3, and the loop, noise and logic benches 1.2 between them, 88.7 CPU
minutes in all. The bank's took 42.1 CPU minutes, 2.1 over the issue's aim of
40: bank_step 14.0 (three corners), bank_startup 12.5 (the 100 ns ramp at three
corners and the 100 us ramp at tt), bank_test 5.2 (tt), bank_noise 5.2 (fast, 85
C), column_offset 2.5 and column_match 1.5 (30 samples each) and bank_dc 1.2
(tt). The planted faults reran their short benches in 82 s of wall time. Both
configurations took 19.2 minutes of wall time on 8 cores, and `.ci/run` from a
fresh clone, with its installs, build and tests, took 18.8 minutes of its
30.

## Tools

The project needs ngspice (45, with XSPICE and its Icarus co-simulation
library), Icarus Verilog, KLayout (the program, and the klayout module of
Python 3), OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD and Yosys,
Python 3 with numpy and pytest (and matplotlib for `make datasheet`, `make
model-records` and `make bank-records`), the IHP SG13G2 PDK under `$PDK_ROOT`, and the sign-off command
`signoff`. Only a run whose last line is `SIGNOFF PASS` is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is on the pending
list.

## Files

| folder | contents |
|---|---|
| spice/ | the channel's blocks, one subcircuit a file: ota.sp (the drawn cells ota_branch, booster_n and booster_p, and the wrapper ota that joins them), bias.sp, cds_stage.sp (Cs, the Cf array with its switches, gain decoder and CFB timing, and the input switches), phase_driver.sp, the core homogain_core.sp (homogain_frame, the channel without its OTA, and homogain_core, with the OTA pins brought out for the loop and noise testbenches) and the top homogain_channel.sp; for the bank, homogain_column.sp (one column without a bias generator), bank_bias.sp (bank_bias and the group regenerator group_bias) and homogain_bank.sp (the bank of the testbenches, with its rail and line ladders) |
| benches/ | one ngspice testbench a figure, the model's block runs in benches/model/, the bank held for its noise testbench in benches/bank_noise/, the bench models (pixel, next stage, reference and tester levels, the gain pins, co-simulated sequencer, bench-source phases of the channel, the channel held in one phase, the three servoed OTAs, the bank's fixtures and row phases, and the generated lumped columns) in benches/models/, and the configurations of the runs outside CI (ota_margins.toml, crossings.toml, datasheet.toml) |
| layout/ | the drawing script of the three OTA cells (draw_ota.py, one module a cell, primitives.py), the project's own rule measurement rule_check.py and the picture script plot_cells.py |
| homogain/ | the measurements (gain and INL, the gain of each mode, settling, phase margin, noise sum, start-up, offset, the bank's figures and row noise), the model benches and records, the bank records, the tester procedure and the datasheet generator |
| model/ | the channel's real-number model |
| rtl/, tb/ | the sequencer, its testbench, the logic bench around the model, the model's replay bench and the shim that ngspice's d_cosim runs |
| flow/ | the sequencer's OpenROAD configuration, constraints, flow script and picture script |
| signoff/ | the sign-off configurations (homogain.toml for the channel, ota.toml for the drawn OTA), the locked limits and the pending list |
| tests/ | unit tests, their inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | the datasheet with its generated tables in doc/datasheet/, the model and bank records, the design review, the design notes, the crossing table and the pictures |
