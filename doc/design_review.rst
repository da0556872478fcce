Design review
=============

The plan of the channel was read against the specification and its locked
limits before any circuit was drawn, and the landed channel and the plan for
its drawn core were read again. Each finding below was worked through as a
concrete case, and each is covered by a testbench or a run of the project, or
is listed in signoff/pending until the part that it needs is built. No limit
was eased to close a finding. R1 to R9 come from the first round, S1 and S2
from the second, R10, R11, T1 and T2 from the reading of the landed
channel and of the plan for the drawn OTA, and T3 to T5 from the reading of
the plan for the model and its logic bench. B2 to B5 come from the reading
of the plan for the column bank, and C1, C3 to C5, M1, M2 and M5 from the
reading of the landed bank and of the plan for the modes. The crossing runs
(doc/crossings.rst), bank_step among them since C5, found no further case.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A fixed VRN of 0.45 V leaves the input pair without headroom when
       fast or hot. At ff, 3.6 V, 85 C the pair's common source rises to
       0.42 to 0.53 V, so M2 keeps at most 0.03 V and the gain collapses.
     - blocks the gain rows
     - VRN is made by a replica of the input half-circuit biased at VREF,
       plus about 0.3 V, so XN1 and XN2 track the common source.
     - ota_gain at every corner and both temperature ends, with each
       main-branch device's saturation margin printed
   * - R2
     - The settling figure read its final value after the signal phase
       had ended. A 52-clock row closes S_RST 1.35 us after the pixel
       step, so the figure read at least 1350 ns. Stopping the sequencer
       with every phase low floats BP and moves VOUT by 12 to 20 mV.
     - risks settling
     - The sequencer takes programmable reset and signal lengths, the
       settle bench holds the signal phase for 2 us (its final value lies
       within 50 uV of a 5 us hold's at tt), and the signal-phase switch
       stays closed between rows.
     - settle; the sequencer testbench case with a 100-clock signal phase
   * - R3
     - The settling budget left out the bench column. An 8 uA sink slews
       3.1 pF by 0.25 V in about 100 ns, and the column's own time constant
       of 30 to 50 ns follows in series with the loop, which left the 600 ns
       stretch row without margin.
     - costs margin
     - The bench pixel is fixed (W/L = 2/0.5 um, 8 uA sink), the column's
       slew and tail are in the budget, and the loop time constant is kept
       under 30 ns at slow and hot.
     - settle, with the settling and settling_stretch rows at both
       temperature ends
   * - R4
     - The noise estimate left out the OTA noise held on SN at the end of
       the reset phase, about 70 uV at 85 C referred to the input. The
       estimate rises from about 105 uV to 127 to 149 uV.
     - costs margin
     - A reset-phase .noise at SN is part of the estimate.
     - noise at 85 C
   * - R5
     - The signal-phase .noise had no defined operating point, because SN
       has no DC path with S_RST open, so the amplifier sat at a rail.
     - risks noise
     - A bench resistor from VOUT to SN sets the operating point, and the
       measurement refuses to integrate unless VOUT lies within 50 mV of
       VREF. The plan's 1 Tohm let junction leakage at SN move VOUT by tens
       of millivolts at 85 C, so the testbenches use 1 Gohm (see the design
       notes).
     - noise; the unit tests of the noise sum with a missing term and an
       operating point off VREF
   * - R6
     - A drawn OTA judged only in a configuration of kind models gets no
       DRC, LVS or extraction.
     - blocks the drawn block
     - The OTA's three cells get layout keys in the models configuration and
       a configuration of kind analog of their own.
     - signoff/ota.toml (DRC, LVS, extraction and ota_gain_mid on the three
       extracted cells)
   * - R7
     - CI missed its time aim on two cores, because the gain rows multiplied
       runs.
     - costs CI time
     - One ota_gain run gives all three gains, test mode runs no mismatch
       samples, and every bench logs its CPU time.
     - the CI log
   * - R8
     - After an overload the output clips at AVDD and booster_n drives GN2
       to its floor, which might cut M4 off and hold it there.
     - risks function
     - The ramp starts with an overload row, and the start-up figure waits
       for VOUT to reach its reset level.
     - ramp (function rows); startup
   * - R9
     - The mirror-side PMOS cascode M5 keeps only Vsg7 - 0.3 V, about 0.13 to
       0.24 V at ff and 85 C.
     - risks gain at fast
     - M7 and M8 keep Vsg at 0.45 V or more there.
     - ota_gain at fast and 85 C, with the saturation margins printed
   * - S1
     - The start-up figure took its final values from the end of its own
       run. A bias that never leaves its zero-current state then reaches
       its own final current and output at once, and the row passes.
     - blocks start-up
     - The start-up testbench takes its reference from a healthy operating
       point at the same corner with S_RST closed, and the measurement fails
       (no figure) unless the bias current ends within 5% of it and VOUT
       within 10 mV.
     - startup at every corner with both ramps; the unit test of a bias that
       never starts
   * - S2
     - No testbench measured the untrimmed offset, and every channel
       testbench used matched devices, so CDS could not be shown to remove
       the amplified OTA offset.
     - hides offset
     - A fixed-seed mismatch testbench of the whole channel runs one row with
       no signal and gives the input-referred offset before and after CDS.
     - offset, 10 samples at tt (rows offset_before_cds and offset_after_cds)
   * - R10
     - The noise estimate read node voltages, not what the two samples hold.
       In the noise testbench of the previous landing at tt and 85 C, read in
       the review, the reset-phase .noise of v(sn) was 173 uV, 150 uV of it
       above 100 MHz and common to BP, while v(sn, bp) was 99 uV. The
       signal-phase reading at VOUT ran past the next stage's 500 ohm and
       counted that resistor's noise again as the sample's kT/C.
     - misreads noise
     - The reset term is the noise of the charge that SN keeps, read through a
       noiseless probe of (1 + Cp/Cs) v(sn) - v(bp), not below the switch's
       kT/C. The signal term is the noise on the next stage's capacitor over
       4, and only the shortfall of that capacitor's kT/C is added. The node
       reading is printed beside it as a bound, and the contributors (OTA,
       bias, switches, drivers, next stage, bench) are printed from the sums
       of each device's noise sub-components.
     - noise at 85 C at every corner; unit tests of each term, of the parts
       reader and of the contributor groups
   * - R11
     - The booster loops were measured with the OTA's output open, where
       booster_n's loop gain reads -16 dB at 1 Hz, a state that never occurs
       in the channel.
     - risks stability
     - Both booster loops are also broken inside the closed CDS loop, in the
       amplify and the reset phase, with the OTA built from its three
       extracted cells.
     - boost_loops_cds at every corner and both temperature ends (rows
       booster_n_stability_amplify, booster_n_stability_reset,
       booster_p_stability_amplify and booster_p_stability_reset)
   * - T1
     - booster_n's pair has its bodies on its tail node and its tail device on
       AVDD. One NWell is one net, so a shared well fails LVS whichever way it
       is tied.
     - blocks LVS
     - The pair sits in an NWell of its own, tied to the tail node and spaced
       from the AVDD well.
     - LVS of booster_n in signoff/ota.toml
   * - T2
     - The gain testbench probed devices by name, which extraction renames, so
       every run on the drawn OTA would be void.
     - blocks the drawn OTA
     - The committed gain deck reads nets only. The device saturation margins
       moved to a schematic-only run.
     - ota_gain on the extracted cells; `make margins`
   * - T3
     - The transistors are silent in transient, but a model noise sample of
       0.6 to 0.8 mV rms at VOUT over 27 draws exceeds 2 mV somewhere with a
       chance of 36 to 70 %, so the agreement row would be decided by the
       seed.
     - makes model_agreement a draw
     - The model's noise has an amplitude parameter of its own, 0 in the
       agreement bench and the logic bench, and sized from the noise estimate
       only in the long record.
     - model at every corner; the 1,000-row noise record (`make
       model-records`, doc/model_records.rst)
   * - T4
     - The model bench reruns the ramp, about 540 CPU s a corner on the
       extracted OTA in the sign-off run that README.md reports, and a fault aimed at it would rerun it at every corner.
     - costs CI time
     - The model's own gain row and the Cf fault sit on model_gain, which
       builds the parameters from an AC capacitor run, the OTA gain run and a
       1.4 us step (about 25 CPU s a corner in the same run). Every bench
       prints its CPU time.
     - model_gain at every corner; the Cf fault; the CI log
   * - T5
     - At signal lengths of 0 and 1 the sample comes about 100 ns after the
       pixel step, where the output is still tens of mV short, so a settled
       check would fail or need a tolerance that means nothing.
     - risks logic_bench
     - The logic bench checks settled values only where the signal phase
       lasts 1 us or more. At every length it checks phase order, strobe
       timing and break-before-make, and shorter rows are compared with the
       model's own settling law.
     - logic (rows at lengths 0, 1, 24 and 255)
   * - B2
     - The bank benches as first planned break the CI aim. One channel's
       transient costs about 10 CPU s per simulated microsecond and each
       column adds about as much, so a 14 us step bench of 16 columns is 30
       to 37 CPU minutes at one corner.
     - costs CI time
     - The match rows come from short benches of one column over 30
       fixed-seed samples with a statistic. bank_step carries three explicit
       columns and two rows of 32 clocks from bench phase sources, the test
       rows of the bank run at tt, and every bank bench prints its CPU time.
     - column_match, column_offset, bank_step, bank_test; the CPU times in
       README.md, CI time
   * - B3
     - Match rows judged sample by sample fail more often than they pass. A
       sigma over 8 columns in one sample, with a true 0.087 % against the
       0.1 % bar, exceeds it with a chance of about 0.24, and the near and
       far columns' offsets differ by rail drops at S_RST, which a pooled
       spread would mix in.
     - risks both match rows
     - Gain match is sigma over mean of one column's AC gain over 30
       fixed-seed samples, offset is the sigma of 30 short zero rows, and
       the near-far offset difference is a row of its own.
     - column_match, column_offset, bank_step (bank_offset_match)
   * - B4
     - The bank netlist misreads its rails and currents. ngspice multiplies
       the MOS and resistors inside an m-copy of the project's own
       subcircuit but not the kit's capacitors in it, the worst rail drop
       comes hot with the metal at its maximum, and extraction renames the
       tail device.
     - misreads a figure
     - The lumped columns (benches/models/lumped_columns.sp, written by
       make_lumped.py) carry m on every kit device. Each bank bench prints
       the current fed into the row and refuses fewer than 512 columns'
       worth, and bank_test also counts the Cs that the VTB source charges.
       The ladders carry the metal's maximum sheet resistance and its
       temperature coefficient at every corner, and currents are read at
       each explicit column's supply taps.
     - bank_step, bank_dc, bank_test (row_columns, row_cs_columns)
   * - B5
     - The shared VREF keeps the single channel's 1 kohm and 10 pF source,
       and the row noise leaves it out. VREF reaches the input 1.6 times,
       and every column's step kicks it.
     - misreads row noise and test match, costs settling
     - The bank benches drive VREF, VTA and VTB through 10 ohm, and the bank
       carries 1.05 nF on VREF and 264 pF on each test level. Row noise
       counts the VREF source and its decoupling. The bank has no test-level
       buffer, so no buffer offset enters the test step.
     - bank_noise, bank_step, bank_test
   * - C1
     - The CDS stage did not cancel its OTA's offset. S_RST shorted Cf in
       reset, so VOUT = VREF + Vos + 4 (Vreset - Vsignal), and over 30
       samples the offset after CDS followed the offset before it with a
       correlation of 0.999: 576 uV sigma input-referred against the
       bank's 0.5 mV row.
     - fails column_offset_spread
     - Cf is an array of 8 units whose output-side plates (CFB) sit at
       VREF in reset and move to VOUT once S_RST is open, break before
       make, from taps of a delay line in the column. Cf stores the offset,
       and half-size dummies on SN take back most of S_RST's charge.
     - column_offset (42.6 uV sigma over 30 samples at tt in the CI run of
       88391f2; over the same samples `make bank-records` finds a
       correlation of 0.095 against the offset before CDS,
       doc/bank_records.rst); offset
   * - C3
     - CI left too little room for the modes and the drawn column. The
       landed commit's .ci/run took 24.5 minutes and 150 CPU minutes on a
       machine of the same kind, and settle, ramp, the model's transistor
       ramp, bank_step and bank_startup were most of it.
     - costs CI time
     - settle, offset and the model's ramp take their phases from bench
       sources in the sequencer's timing through the same kit buffers,
       settle holds its signal phase for 2 us instead of 5, and the gain of
       each mode comes from an operating point and an AC run. The
       co-simulated sequencer takes its clock straight from its source, the
       bank's longest runs start first, and the configurations run at once.
       .ci/run took 21.6 minutes and 121 CPU minutes on 8 cores (the CI run
       of commit 88391f2). With the modes' rows, and KLU for the held bank
       and the bank's 100 ns ramp, it took 20.3 minutes, with 112 CPU
       minutes of benches (the CI run of commit 6d8f865).
     - the CI log and each bench's cpu_s (README.md, CI time)
   * - C4
     - The tester procedure stopped with a traceback on a record that is
       not text: the bytes ff fe at its start raised UnicodeDecodeError.
     - bad input not refused cleanly
     - A record that cannot be decoded is refused with one line that names
       the file.
     - tests/cases/tester/utf16.txt in the tester's unit tests
   * - C5
     - The bank's near-far offset missed its row off the corners. At ff,
       3.0 V, -20 C with DVDD at 1.32 V the far column's offset after CDS
       differed from the near one's by 541 uV against 500 uV, while the
       table's corners gave at most 415 uV.
     - fails bank_offset_match off the corners
     - The dummies on SN cut the offset's dependence on the rail that S_RST
       opens on about ninefold (offset at fast, 3.6 V against 3.4 V, in
       development runs), and
       bank_step joins the crossing table, with ff, 3.0 V, -20 C among its
       corners.
     - bank_step at every corner and in doc/crossings.rst (make crossings
       on 9d3919e: at ff, 3.0 V, -20 C with DVDD at 1.32 V the near-far
       offset is 315 uV, and 319 uV at sf, 3.6 V, -20 C is the largest of
       the 16 crossings)
   * - M1
     - An array that keeps idle units on SN would cost the gain-4 rows: 6
       idle units at gain 4 lower beta from 0.19 to 0.12 and raise the
       reset sample from 1.32 to 2.07 pF.
     - costs locked rows' margin
     - Each group has a selection switch at SN that changes only between
       rows, and an unselected group is parked at VREF on both plates.
     - settle (408 ns at slow and 85 C) and noise (166 uV at slow and 85 C)
       at gain 4 on the array; gain_modes at every corner (0.0073 % at
       worst), all in the CI run of 88391f2
   * - M2
     - The noise estimate divided by a fixed gain of 4, and its reset
       probe assumed Cf shorted. offset.py and the tester held the same 4.
     - misreads noise per gain
     - Each term is referred by the gain that its bench measures, the
       reset probe counts the charge on Cs, on the selected Cf and on Cp,
       and the offset, bank and tester figures take the gain of the row
       they read.
     - noise, bank_noise; unit tests at gains 1 and 8
   * - M5
     - The array might double every transient's cost. It brings the column
       from 107 to 205 MOS, 106 of them in the CDS stage.
     - costs CI time
     - One channel transient with the array was timed at one corner before
       any row was added, and the benches moved to bench sources first.
     - the CI log and each bench's cpu_s (README.md, CI time)
