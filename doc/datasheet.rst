homogain-column datasheet
=========================

homogain is one column of a CMOS image-sensor readout on IHP SG13G2, a correlated-double-sampling
(CDS) amplifier with a gain of 1, 2, 4 or 8, set by a two-bit gain pin. A switched-capacitor stage
with Cs of 8 units of 125 fF and a Cf array of 8 such units in groups of 1, 1, 2 and 4 is built
around a single-ended telescopic OTA whose NMOS and PMOS cascodes are each regulated by a
booster amplifier, which raises the OTA's gain well above what the plain cascode gives. A
beta-multiplier with an rsil resistor and a start-up circuit biases the channel, and four phase
drivers turn the sequencer's 1.2 V phases into 3.3 V transmission-gate drives. You connect the
column line to COL, a 1.2 V reference to VREF and the next stage's sampling capacitor to VOUT. A
test-injection mode lets a production tester measure gain and offset without light.

::

    pixel (SF + column RC) ── COL ── S_COL ──┐
    tester level VTA ─────────────── S_TA ──┼── BP ──┤├ Cs 1 pF ── SN ──┬── SEL_k ──┤├ Cf_k ── CFB_k ──┬── VOUT_k ──┬── VOUT ── next stage
    tester level VTB ─────────────── S_TB ──┘                           │  (groups k = a, b, c, d     └── REF_k ─── VREF
                                                                        │   of 1, 1, 2, 4 units)                   │
                                                                        ├───────────── S_RST ──────────────────────┤
                                                                        └── (-) ota (+) ── VREF 1.2 V
                                      booster_n on the NMOS cascode, booster_p on the PMOS cascode
    GAIN1 GAIN0 ──> decoder ──> SEL_k;  S_RST ──> delay taps ──> REF_k, then VOUT_k of the selected groups
    bias: beta-multiplier, rsil, start-up ──> VBN VBP VCN VCP VRN VRP
    CLK ──> cds_sequencer ──> PH_RST PH_COL PH_TA PH_TB ──> phase_driver x4 ──> switch gates

Every table of results below, and each sentence that quotes a run, is generated from the sign-off
runs by ``make datasheet`` (``python3 -m homogain.datasheet``) into doc/datasheet/, and the plots
are redrawn with it. The rest of this document is written by hand.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 10 18 50

   * - Pin
     - Direction
     - Range
     - Function
   * - AVDD, AVSS
     - supply
     - 3.0 to 3.6 V, 0 V
     - analog supply
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - low side of the level shifters, the sequencer's rail
   * - COL
     - in
     - 1.1 to 1.7 V
     - column line
   * - VREF
     - in
     - 1.2 V
     - OTA (+) input and reset level of the output
   * - VTA, VTB
     - in
     - 1.1 to 1.7 V
     - injection levels, 1.50 V and 1.25 V for a 1 V output step
   * - PH_RST, PH_COL, PH_TA, PH_TB
     - in
     - DVDD logic
     - phases from the sequencer, high closes the switch
   * - GAIN1, GAIN0
     - in
     - DVDD logic
     - gain code 00, 01, 10 or 11 for a gain of 1, 2, 4 or 8, from the sequencer's gain1 and gain0
   * - VOUT
     - out
     - 1.2 to 2.4 V
     - CDS output into the next stage

The sequencer (cds_sequencer) drives the phases and the gain pins. Its own ports are given under
Sequencer.

Operating conditions
--------------------

The analog channel runs from an AVDD of 3.0 to 3.6 V over -20 to 85 C and uses sg13_hv devices only.
DVDD is the sequencer's 1.2 V rail. Every figure below is judged at the three corners of the table,
and rows that ask for both temperature ends run each corner at -20 C and at 85 C as well.

.. include:: datasheet/corners.rst

Bring DVDD up with or before AVDD, and remove it with or after AVDD. While AVDD is up without DVDD,
the phase drivers can close S_COL, S_TA, S_TB and S_RST together, which joins COL, VTA and VTB.

Operation
---------

The gain pins select the Cf groups: Cs/Cf is 8 (group a), 4 (group c), 2 (group d) or 1 (every
group). A selected group's top plates join SN through its selection switch, and an unselected
group is parked with both plates at VREF. Change the gain pins only between rows, so that the next
reset phase resets every selected unit.

In the reset phase (PH_RST high) S_RST closes, so the OTA sits in unity feedback while Cs samples
the column's reset level, and the output-side plates of the selected groups (CFB) sit at VREF, so
Cf stores the OTA's offset Vos. About 2.5 ns after S_RST opens, CFB leaves VREF, and about 2.5 ns
later it joins VOUT, so the two never overlap. These delays are derived in the column from S_RST.
The pixel then transfers and the column falls by the signal, and the charge moves onto Cf, so ::

   VOUT = VREF + G (Vcol,reset - Vcol,signal)

with G the selected gain. Vos cancels, and what remains is the charge that S_RST leaves on SN. At
gain 4 the output range of 1.2 to 2.4 V takes a column fall of up to 0.3 V. With CLK at 20 MHz and reset and signal lengths of
24 clocks, a row takes 52 clocks (2.6 us) and ends with the next stage's sample strobe. Between rows
the signal-phase switch stays closed, so the input node never floats while VOUT matters.

The next stage must track VOUT with its sampling switch closed through the whole row, the reset
phase included, as the testbenches' next stage (500 ohm and 1 pF) does, and hold at the strobe's
falling edge. A next stage that connects only during the one-clock strobe shares its previous value
with VOUT and does not settle within the strobe. Every figure in this datasheet, the offsets
included, is taken with the next stage connected through the whole row.

Performance
-----------

Each row below holds at every corner unless its text says otherwise, and the worst value is given
with the point where it occurs. The typical column gives the value at tt, or its range where tt runs
at both temperature ends or over mismatch samples. The netlist column says what was simulated. The
OTA's three cells (ota_branch, booster_n and booster_p) are drawn and simulated from their
extraction, while the bias, the CDS stage and the phase drivers are simulated from their schematics
with estimated wire loads. The run column names the folder of the run that made the figure (see
Sign-off runs). A stretch row gates nothing. The rows of the column bank are given under Column
bank.

.. include:: datasheet/performance.rst

Transfer and linearity
----------------------

The ramp testbench runs the whole channel with the sequencer through one overload row and then nine
pixel levels. The gain is the slope of the line through the first and last settled outputs, taken
against the column's own steps, and the INL is the largest deviation from that line in percent of
the 1.2 V output range.

.. image:: datasheet_transfer.png
   :alt: nine-level transfer and its INL

.. include:: datasheet/transfer.rst

Settling
--------

The settle testbench steps the output by 1 V and holds the signal phase for 2 us. The settling time
runs from the pixel's 50 % point to the last time that VOUT leaves a band of 0.1 % of the step
around its value at the sample strobe, so the booster doublet's tail counts.

.. image:: datasheet_settling.png
   :alt: settling of a 1 V output step with its 0.1 % band

.. include:: datasheet/settling.rst

Stability
---------

The CDS loop is broken at the OTA output by a two-injection probe, with the next stage's capacitor
as its load, in the amplify phase (feedback through Cf) and in the reset phase (unity feedback, the
harder loop). The dot on each phase curve marks the unity-gain frequency. The booster loops are
broken at each booster's output with the OTA alone and inside the closed CDS loop, and their margins
are in the performance tables.

.. image:: datasheet_loop.png
   :alt: loop gain and phase of the CDS loop in both phases

.. include:: datasheet/loop.rst

OTA gain
--------

The gain testbench servos the OTA's output to 1.2, 1.8 and 2.4 V at DC and reads the open-loop gain
at 0.1 Hz (dots). At the top of the range the gain falls because impact ionisation in the NMOS
cascode, which boosting cannot remove, takes over.

.. image:: datasheet_ota_gain.png
   :alt: OTA open-loop gain across the output range

.. include:: datasheet/ota_gain.rst

Noise
-----

The input-referred noise is an estimate from .noise plus kT/C, not a periodic noise analysis,
because ngspice has no periodic noise analysis and its devices are silent in transient. The estimate
adds in power the noise of the charge that the summing node keeps when S_RST opens, the signal
phase's noise on the next stage's capacitor over the channel gain that the bench measures, and the
next stage's own kT/C where the .noise does not already hold it. Each term is counted once. The
summing node's charge counts Cs, the selected Cf, whose output-side plate sits at VREF in reset,
and the parasitic Cp: 1.34 pF at gain 4 (Cs 1.000, Cf 0.250 and Cp 0.094 pF in the noise run at tt
and 85 C, under Sign-off runs) against the 1.07 pF that the stage held before the array.

.. image:: datasheet_noise.png
   :alt: noise contributors of both phases

.. include:: datasheet/noise.rst

Offset
------

The offset is untrimmed. The offset testbench runs one row with no signal through the whole channel
over fixed-seed mismatch samples at tt. Before CDS is the OTA's own offset in unity feedback,
referred to the input as (1 + G)/G times VOUT - VREF at the end of the reset phase, which is what a
stage without the offset-storing reset would carry. After CDS is the row's output less VREF and G
times the column's own difference, over G. Both are input-referred, at the gain G of the run (4).
Because Cf stores the OTA's offset in reset, the offset after CDS is the charge that S_RST leaves
on SN, and it no longer follows the offset before CDS.

.. image:: datasheet_offset.png
   :alt: histograms of the offset before and after CDS

.. include:: datasheet/offset.rst

Gain modes
----------

Gain 4 is the specification's mode, and every row above is judged there. The other modes trade
range for noise: at gain 8 the input range halves and the loop is slowest (beta about 0.10), and at
gain 1 the input range is widest and the loop's margin smallest (beta about 0.47). The gain pins
change between rows only (the sequencer registers its gain input when a row starts), so every
selected unit is reset in the first reset phase at a new gain.

The gain of each mode comes from an operating point and an AC run of the gain_modes testbench. The
settle testbench steps the output 1 V at gain 4 and then at gain 8 in one run, the loop testbench
breaks the loop at gain 1 as at gain 4, and the noise estimate and the column's gain match are read
at gains 1 and 8 beside gain 4. The test-mode rows at gains 1 and 8 use each mode's own levels
(Production test). Gain 2 has only its gain checked. The input range is the 1.2 V output range over
the gain. At gain 1 a full-range signal takes the column 1.2 V below its reset level, beyond the 1.1
to 1.7 V that the column switch is sized for, so the range that the column and its pixel allow is
the smaller one there. The table of each mode's figures, with the run that gave each, ends the
Performance section.

Column bank
-----------

The channel is one column of a row of 512 at a 20 um pitch (10.24 mm), read at one edge of the
pixel array. Each column (homogain_column) keeps its CDS stage, OTA and four phase drivers, with a
10 pF MIM capacitor across its own rails. One bank bias (bank_bias) at the row's near end holds the
beta-multiplier with its start-up and sends one cascoded 22 uA current to each of 16 groups of 32
columns. Each group's regenerator (group_bias) turns that current into VBN, VBP, VCN, VCP, VRN and
VRP on the group's own rails, so a drop along the row's rails moves a group's bias lines with its
columns and not against them.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Line
     - Drawn as in the bank's testbenches
   * - AVDD, AVSS
     - TopMetal2, 40 um each, fed from the near end
   * - group rails
     - TopMetal1, 20 um, tapping the row's rails at one point in the group's middle
   * - DVDD, VREF, VTA, VTB
     - TopMetal1, 10 um each
   * - PH_RST, PH_COL, PH_TA, PH_TB
     - Metal3, 4 um each, from four sg13g2_buf_16 at the near end
   * - group currents
     - Metal3, 0.5 um, one line for each group

Each line is a ladder of the metal's maximum sheet resistance with its temperature coefficient
(SG13G2 Process Specification, section 2.13), so the worst drop comes hot at every corner. A row
draws 31 to 44 mA (row_feed_ma of bank_step at slow and fast, in the runs under Sign-off runs).

You must give the row VREF, VTA and VTB from low-impedance sources. The bank's testbenches drive
each through 10 ohm, as a buffered tester level and its bond wire would, and the bank carries its
own decoupling: 1.05 nF on VREF (4 units of 16.5 pF in every group) and 264 pF on each of VTA and
VTB (one unit in every group). A test row switches about 540 pF of Cs and wiring between VTA and VTB
(row_cs_columns of bank_test at tt), and the bank reads no test level through a buffer of its own,
so the test step carries no buffer offset.

The bank's figures come from testbenches of the bank with three explicit columns (column 1 near the
bias, column 512 at the far end and column 511, which sees no light, for the crosstalk) and the
other 509 columns lumped at four points of the ladders. No figure is read from a lumped point, and
each testbench prints the current fed into the row and refuses a row short of 512 columns' worth.
The rows run at every corner except where the table gives one: the power, the test-gain match, the
held current match and the 100 us start-up ramp run at tt, and the row noise at fast and 85 C, where
a run of every corner gave its largest figure. The match rows come from short testbenches of one
column over 30 fixed-seed mismatch samples at tt.

.. include:: datasheet/bank.rst

The row noise is an estimate from .noise at the far column, whose lines are longest, at the held
reset and amplify operating points. ngspice finds those operating points only from a transient from
zero, in which bench paths join each VOUT to its SN while the transient starts and are open at its
end. Every noise source outside the far column's own devices, its pixel and its next stage counts as
row noise.

The column profile below is a record on the real-number model (``make bank-records``, with its
report in bank_records.rst): 1,000 columns, each with a gain and an offset drawn from the spreads
that column_match and column_offset measured, read as a flat field at mid-scale.

.. image:: bank_profile.png
   :alt: flat-field output of 1,000 columns at mid-scale

Production test
---------------

In test mode S_COL stays open and the tester's levels VTA and VTB are placed onto Cs, so gain and
offset can be measured without light. Drive VREF at 1.2 V and VTA and VTB at the levels of the gain
set on the gain pins:

.. list-table::
   :header-rows: 1
   :widths: 15 15 15 20

   * - Gain
     - VTA (V)
     - VTB (V)
     - Output step (V)
   * - 1
     - 1.60
     - 1.10
     - 0.5
   * - 2
     - 1.60
     - 1.10
     - 1.0
   * - 4
     - 1.50
     - 1.25
     - 1.0
   * - 8
     - 1.40
     - 1.275
     - 1.0

Each pair keeps the output within its 1.2 V range and both levels within the 1.1 to 1.7 V that the
test switches are sized for, so gain 1 steps the output by 0.5 V only. The gain-4 levels would drive
the output 2 V at gain 8. Then run two sorts of row with test_en high when start is taken:

- a test-zero row, with test_step low, keeps S_TA closed in both phases, so its output is the
  channel's offset above VREF;

- a test-step row, with test_step high, connects VTA in the reset phase and VTB in the signal phase
  (S_TA opens one clock before S_TB closes), so its output rises by the gain times VTA - VTB, 1 V at
  a gain of 4.

Sample VOUT at each row's sample strobe and write a record, one ``name = value`` line each, in volts,
as UTF-8 or ASCII text. The levels vref_v, vta_v and vtb_v are given once. zero_v and step_v are
given once for each row sampled and are averaged, and text after ``#`` is a comment. A record taken
at another gain than 4 gives the gain set on the gain pins once, as ``nominal_gain = 1``, 2, 4 or 8.
A record without that line is read as one of gain 4, the specification's mode. Then run ::

   python3 -m homogain.tester RECORD

It prints gain_test = (step_v - zero_v)/(vta_v - vtb_v), offset_out_mv = zero_v - vref_v in mV and
offset_in_mv, the output offset over gain_test. The gain is always measured from the levels, never
taken from nominal_gain. It exits non-zero without a figure when the record cannot be read as text
(a file written as UTF-16 starts with the bytes ff fe), when a field is missing, unknown or not a
number, when a level or nominal_gain is given twice, when nominal_gain is not 1, 2, 4 or 8, when
vtb_v is not below vta_v, when the levels would step the output beyond its 1.2 V range at the
record's gain (the message names that gain's levels), or when the two outputs are equal. The test-mode gain matches the normal gain within the limit of the
test_gain_match row at every corner at gain 4, and of test_gain_match_modes at gains 1 and 8 at tt,
so you can take gain_test as the channel's gain.

.. include:: datasheet/production_test.rst

A record can also hold several columns of a bank. The levels and nominal_gain come first, once for
the whole bank, because every column runs in one mode.
A line ``column N``, where N is the column's number, then opens that column's block, and every
zero_v and step_v line up to the next column line belongs to it. For example ::

   vref_v = 1.2
   vta_v = 1.5
   vtb_v = 1.25

   column 0
   zero_v = 1.202
   step_v = 2.202

   column 1
   zero_v = 1.196
   step_v = 2.191

For such a record the tester prints one line for each column, in the order of the column numbers,
with its gain_test, offset_out_mv and offset_in_mv and its verdict against the test limits below.
The spread over the columns follows, as one ``name = value`` line each:

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Name
     - Value
   * - columns
     - number of columns in the record
   * - gain_mean, gain_sigma_over_mean
     - mean of gain_test, and its sample standard deviation over the mean
   * - offset_in_mean_mv, offset_in_sigma_mv
     - mean and sample standard deviation of offset_in_mv
   * - gain_worst, gain_worst_column
     - the gain_test farthest from the nominal gain, and its column
   * - offset_in_worst_mv, offset_in_worst_column
     - the offset_in_mv of largest magnitude, and its column
   * - columns_failed
     - number of columns that fail a test limit
   * - nominal_gain
     - the gain that the limits are taken about, 4 when the record does not give it

A column passes when both of its figures lie within these limits:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Figure
     - Limit
     - Origin
   * - gain_test
     - 3.96 to 4.04 at gain 4 (0.99 to 1.01, 1.98 to 2.02 and 7.92 to 8.08 at gains 1, 2 and 8)
     - the nominal gain within 1 %
   * - offset_in_mv
     - magnitude at most 2.5 mV
     - the bound of the row offset_after_cds, 2500 uV

The tester exits 0 when every column passes, and 3 after its figures when a column fails. It exits
1 without a figure on the errors of a single channel's record, and also when a column lacks zero_v
or step_v, when a column number is given twice or is not a whole number, when a sample lies outside
any column block, when a column has no samples, when a level or nominal_gain lies inside a column
block, or when the record holds only one column. The message names the line or the column. A record without column lines is read as the
single channel's record above. From Python, ``homogain.tester.read_bank_record(path)`` returns each
column's figures and verdict, the spread and the list of failing columns.

Real-number model
-----------------

The SystemVerilog model of the channel takes the same phase and gain pins as the transistors. Its Cf
and Cp in each mode, its time constant, slew limit and offset come from block runs at the same
corner, and it is compared with the transistors' nine settled outputs of the ramp at gain 4. Its
noise sample is switched off there, because the transistors are silent in transient. Records too
long for sign-off run on the model with ``make model-records`` (a linearity sweep of 1,001 levels
and the noise and offset of 1,000 seeded rows), ``make model-inl`` (INL at every gain over its input
range) and ``make bank-records`` (the flat-field profile of a row of 1,000 columns), which write
their reports to model_records.rst, model_inl.rst and bank_records.rst.

.. include:: datasheet/model.rst

Sequencer
---------

The sequencer is built from the kit's 1.2 V standard cells and runs on DVDD. Every output is a
register clocked by clk.

.. list-table::
   :header-rows: 1
   :widths: 26 10 64

   * - Port
     - Direction
     - Function
   * - clk
     - in
     - row clock, 20 MHz
   * - rst_n
     - in
     - asynchronous reset, low closes S_RST, opens every source and sets gain code 10 (gain 4)
   * - start
     - in
     - starts a row at a clock edge that finds the sequencer idle; held high, rows run back to back
   * - test_en, test_step
     - in
     - test mode and test step of the row, taken when it starts
   * - reset_clocks[7:0], signal_clocks[7:0]
     - in
     - lengths of the reset and signal phases in clocks (0 counts as 1), taken when the row starts
   * - gain[1:0]
     - in
     - gain code of the row (00, 01, 10, 11 for 1, 2, 4, 8), taken when it starts
   * - ph_rst, ph_col, ph_ta, ph_tb
     - out
     - phases to the channel's PH_RST, PH_COL, PH_TA and PH_TB
   * - gain1, gain0
     - out
     - gain code to the channel's GAIN1 and GAIN0
   * - sample
     - out
     - the next stage's sample strobe, one clock wide. The next stage holds at its falling edge and
       must track VOUT through the whole row before it (see Operation).
   * - busy
     - out
     - high from a row's first clock to its strobe

The gain input is taken at the clock edge that starts a row, as test_en and the lengths are, and
gain1 and gain0 are loaded at that same edge. A gain set while a row runs therefore waits for the
next row, and the gain pins never move while busy is high. When the new code differs from the one
on the pins, the row begins with one clock with S_RST open before its reset phase, so the selection
switches move a clock ahead of S_RST and the reset phase resets their charge. At the default lengths
such a row takes 53 clocks instead of 52. A mode change that must open the held source uses the same
clock, and a row at an unchanged gain gets none. In that clock the output can step, up to a rail,
because the selected Cf changes while the stage amplifies. The next stage does not sample there,
and the reset phase brings VOUT back as it does after an overload row. Two transistor benches
change the gain between rows: the test-mode bench at gains 1 and 8, whose co-simulated sequencer
moves the pins from gain 4 in the first row's extra clock, and the settle bench, whose bench
sources move them from gain 4 to 8 in the idle clock before its second row, which then settles
within the settling_gain8 row.

The sequencer's self-checking bench drives the channel model at every gain, with gains changed
between rows and asked for in the middle of a row, and its reset test counts unknown outputs in
Icarus. The sequencer goes through the kit's OpenROAD flow at 20 MHz, read at the slow and fast
corners with a 5 % derate.

.. include:: datasheet/sequencer.rst

.. image:: sequencer_layout.png
   :alt: routed sequencer

Layout of the OTA
-----------------

The OTA with both boosters is drawn as three cells from the kit's parameterised cells, with a
common-centroid input pair, and each cell is checked by the kit's DRC deck, by LVS and by the
project's own measurement of LU.b and the wide-metal spacings.

.. image:: ota_layout.png
   :alt: OTA cells ota_branch, booster_n and booster_p

.. include:: datasheet/layout.rst

Sign-off runs
-------------

The figures come from these runs. Only a run of signoff run whose verdict is PASS is signed off, and
OPEN means that everything that failed is on the list of open items. The tables and plots of this
edition were generated by ``make datasheet`` in the clone of commit 6d8f865 on which ``.ci/run`` ran
on 2026-12-26, from that run's folders.

.. include:: datasheet/runs.rst
