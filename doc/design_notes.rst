Design notes
============

Each entry is a failure met while the channel was designed, with its cause
and the fix now in the design. A figure in brackets names the testbench and
corner that shows it now. Figures of the failed versions come from the
blocks' development decks, which are not kept in the project.

Bias core current too high
  The first beta-multiplier ran 16.5 uA instead of about 5 uA, because its
  NMOS pair sat in strong inversion, where the current no longer follows the
  resistor. The pair's W/L was raised to 40, which gives 5.5 uA at typical
  (startup, ibias_ref at tt).

Start-up node left high
  The start-up node held 0.5 to 0.65 V once the core ran, so the kick device
  kept feeding the core. A stronger sense device and an 80 um long pull-up
  bring the node to about 15 mV (development deck at tt).

Input pair short of transconductance
  With the first pair, gm1 was 221 uS at slow and 85 C, a loop time
  constant of 31 ns against the 30 ns budget. A pair of W = 60 um, L = 0.5 um
  gives 311 uS there (ota_gain, slow, 85 C).

Mirror-side cascode without headroom
  M5 kept 0.09 V at fast and 85 C (design review R9). M7 and M8 at L = 1 um
  raise Vsg7, and M5 now keeps 0.20 V (ota_gain, fast, 85 C).

Gain at the top of the range capped by impact ionisation
  At VOUT = 2.4 V the gain is held near 104 to 115 dB by avalanche current in
  M4, which boosting cannot remove. L = 1 um bought only 3 dB, so M4 stays at
  L = 0.5 um with about 29 dB of margin to the 74 dB row (ota_gain at every
  corner).

Gain bench servo
  A servo gain of 1 left the mismatch offset at the output, and a gain of
  1000 settled into a false state at -20 C. A gain of 10 with a node set
  works at every corner. A level that the servo misses by more than 10 mV now
  reports no usable gain there, so a planted fault is caught as a failed row,
  not as a crashed run.

Level shifter margin
  Pull-ups of 1/1 um left the latch only 1.25 times stronger pull-down at
  DVDD 1.08 V against AVDD 3.6 V. Pull-ups of 0.5/1 um give 2.3 times
  (development deck, ss and sf at -20 and 85 C).

Phase driver skew
  The out path led outb by 80 to 97 ps. Halving the always-on transmission
  gate in the out path brings the skew to 28 ps at most over tt, ss and ff
  at both temperature ends (development deck).

Charge injection of S_RST
  With a 4/8 um S_RST the charge at SN moved VOUT by 8 to 21 mV. A 14 um
  PMOS half cancels the NMOS charge to within 0.8 fC, about 3 mV at VOUT
  (development deck at tt; testmode at tt now reads 1.8 mV of output offset).

Test-level switches fighting S_COL
  An early injection run read 54 fC at BP because S_TA and S_TB were closed
  together with S_COL. Their phases are now low whenever S_COL is closed,
  and the sequencer testbench checks break-before-make on every BP source.

Operating point of the open summing node
  The plan's 1 Tohm bench resistor from VOUT to SN let about 1.7 pA of
  junction leakage at SN (85 C) pull VOUT 17 mV below SN at typical, and at
  -20 C the operating point did not converge at all (loop at tt). The loop and noise
  testbenches use 1 Gohm, which keeps VOUT within a few millivolts of VREF and
  still opens below the 1 kHz start of the noise band.

Floating summing node at power-up
  With every switch open in reset, SN floated in the transient's operating
  point, which failed to converge in one run out of three at typical. The
  sequencer now closes S_RST while it is in reset, and every transient
  testbench ramps its supplies from zero over 100 ns and releases reset at
  1 us, so the channel settles to its reset level before the first row.

Noise estimate read at the nodes
  The first estimate integrated the reset-phase .noise of v(sn) and the
  signal-phase .noise of v(vout) to 10 GHz and added the next stage's kT/C on
  top. At 85 C it read 210 uV at slow (signoff run signoff/homogain.toml of the
  previous landing, schematic), because wideband noise common to BP and
  SN and the next stage's 500 ohm were counted though no sample holds them
  (design review R10). The estimate now takes the charge that SN keeps and the
  voltage that the next stage's capacitor holds. It reads 138 uV at fast and
  85 C, and the old reading, 209 uV there, is printed beside it as a bound
  (noise in signoff run signoff/homogain.toml, every corner at 85 C, extracted
  OTA).

Dummy fingers kept by LVS
  The dummies at the ends of the input pair and of the PMOS mirror first had
  their gates on the rail and both diffusions on the neighbouring drain. LVS
  keeps such a finger as a device, because it drops only devices whose gate,
  source and drain share one net, so ota_branch had one NMOS too many. Each
  dummy gate is now tied to its own diffusion, which holds it off at zero
  Vgs, and LVS drops it.

Via pads below the minimum area
  A via stack drawn on its own left 0.29 um pads on the inner metals
  (0.084 um2 against 0.144 um2), and a poly contact lifted to Metal2 left
  0.068 um2 of Metal1 against 0.09 um2. Each cell draws its own landings where
  a stack stands alone.

Well tie beside a large NWell
  The kit's deck derives a buried n-layer under every NWell wider than about
  3 um, and an ntap's own nBuLay closer than 1.5 um to it failed NBL.b in
  booster_p. The ties were moved 1.36 um clear of the cascode diffusion, and
  each tie's NWell still overlaps the main well, so both stay one net.

Wire loads of the drawn core
  The schematic carried 2 to 5 fF on each node of the OTA. The extraction of
  ota_branch gives 5 to 25 fF (mir 25 fF, xn1 14 fF, xn2 10 fF, out 7 fF,
  each the sum of the capacitors on the net in the netlist of `signoff extract
  signoff/ota.toml ota_branch`),
  mostly coupling between the interleaved source and drain strips. Every
  transistor row still holds with the three extracted cells in place. The
  booster loops with the OTA alone gained about 1 degree at fast and -20 C
  (boost_loops in signoff run signoff/homogain.toml: booster_n 65.7 deg and
  booster_p 60.9 deg, against 64.5 deg and 59.6 deg in the same run of the
  previous landing, on the schematic with its estimated loads). The cause of the
  small gain in margin was not traced.

Kit deck and the project's own rule measurement
  Reading the kit's KLayout deck for LU.b and the wide-metal spacings, and
  trying the same KLayout operations on small test layouts (the deck itself was
  not run on them), showed two places where the deck can pass a layout that the
  rules refuse. LU.b passes a whole N+ shape once any part of it lies within
  20 um of a tie, so a far corner is not seen, and the spacing call with its
  default shielding found no space between two wide lines 0.2 um apart.
  layout/rule_check.py measures every part of each N+ area by Euclidean
  distance and turns shielding off, and its tests draw both cases.

Message of the logic bench chosen by a conditional
  Icarus Verilog 13 refused to elaborate tb/logic_bench.sv where a
  conditional operator chose between a string variable and the empty literal
  ("Data types bool and string of ternary do not match"). The bench now passes
  the string variable alone, which stays empty unless a clock of the row
  failed.

Power grid of a small sequencer core
  The platform's grid places its TopMetal1 and TopMetal2 straps at a 75.6 um
  pitch from a 13.6 um offset. In a trial floorplan of the sequencer on a
  core of about 50 um, pdngen stopped with PDN-0185 on TopMetal1, and with the
  TopMetal1 pitch at 22.68 um it stopped in the same way on TopMetal2. With
  CORE_UTILIZATION at 40 the sequencer's 190 cells get a core of 94.6 by
  90.7 um, where both layers fit. The flow writes a copy of the platform's
  grid into build/flow with the TopMetal1 straps at 22.68 um, which gives
  four strap pairs across the core where the stock pitch gives one (make
  flow).

Model step driven by the pixel
  The first short step for the model's time constant came from a pixel
  transfer. The bench source follower's 8 uA sink slews the 2 pF column at
  about 4 V/us, so the output followed the pixel and not the loop, and the
  bench levels rose from 0 V at the start of the transient, so S_RST opened
  before VREF had settled. The step now starts from a 400 ns reset phase and
  moves BP from VTA to VTB, whose 10 pF decoupling gives an edge far faster
  than the loop (model_gain, tt: tau 17.3 ns, slew 31 V/us).

Slew limit read from the switches' kick
  The largest slope of the step, 244 V/us, came from the first nanosecond,
  where the switches kick the output by about 28 mV. The slew limit is now
  the largest 1 ns slope between 10 % and 50 % of the step, counted from the
  output's last time below 10 % (model_gain, tt).

Model replay out of order
  Icarus rounds each delay to its 1 ps precision, so an event written at a
  fraction of a picosecond could land after the next one, and the replay of
  the ramp stopped. The stimulus is written in whole picoseconds and the
  replay waits only forward (model, tt).

Model blocks idle at time zero
  Combinational blocks of the first model did not run at time zero, because
  values given at declaration raise no event in Icarus, and the output
  target stayed at 0 V. The model evaluates its bottom plate, its target and
  its output law in its own time-step loop (tests/test_model.py).

Bias distribution of the bank
  A VBN line referred to the bank bias's own AVSS would set every far
  column's tail against a ground that sits up to about 90 mV higher (40 um
  TopMetal2 rails at their maximum sheet resistance, 85 C), which costs the
  far columns a large share of their current. The bank bias therefore sends
  one cascoded current of 22 uA to each group of 32 columns, and each group
  regenerates VBN, VBP, VCN, VCP, VRN and VRP on its own rails, which tap the
  row's rails at one point in the group's middle. The far column then draws
  within 0.5 % of the near one at every corner (bank_step). Lines referred to
  a sense of the local rail were not chosen, because a sense amplifier per
  group would add an offset and a loop of its own to every bias line.

Slow start of the group lines
  With 5.5 uA lines, as in the channel's bias, a group's bias lines took
  about 4 us to charge their 5 to 20 pF, and the bank's first rows ran on a
  bias still moving (development deck at tt). The lines carry 22 uA and the
  group regenerators run at four times the channel's bias currents, so the
  far column's current is within 5 % of its final value about 1 us after a
  fast supply ramp (bank_startup, tt).

Group current set by drain voltage
  The first bank bias copied its core current from the NMOS diode to the
  16 outputs. The outputs' drains sit at the groups' VBN diodes, hundreds of
  millivolts from the copy's own drain, and the column current came out at
  81.6 uA instead of about 66 uA (development deck at tt). The outputs are
  now PMOS mirrors, each with a cascode whose low-voltage bias is set by a
  replica, so each line's current follows the core.

Far column's offset moved by rail bounce
  When S_RST opens in every column at once, the phase drivers' edges draw
  their charge along the row's rails. Without local decoupling the far
  rails bounced by about 0.2 V, the far S_RST opened on a narrowed gate
  swing, and the far column's offset after CDS moved 3.4 mV from the near
  one's (bank_step at tt, development run). A 10 pF thick-oxide MOS
  capacitor under each column brought it to 0.45 mV at tt but left 0.76 mV
  at fast, and 20 pF left 0.60 mV there, because the MOS capacitor loses
  about half its value to gate resistance at the edges' frequencies. The
  1 um phase lines also let the far S_RST open 6 ns after the near one, in
  the middle of the bounce. Each column now carries a 10 pF MIM capacitor
  across its rails and the phase lines are 4 um wide, which gives 0.42 mV
  at fast in the development run (bank_step at every corner now).

Step bench too slow with the co-simulated sequencer
  The first bank_step ran the co-simulated sequencer with its 20 MHz clock,
  which costs a breakpoint on every edge, and took 921 CPU s at tt. The bank
  benches now drive the phase lines from bench sources in the sequencer's
  own timing through the same kit buffers, and take 20 ns output steps, so
  bank_step takes about 200 CPU s at tt. The sequencer's order and timing
  stay checked by its own testbench and the logic bench.

Operating point of the full bank
  ngspice's Newton iteration, gmin stepping and source stepping all fail on
  the bank with its lumped points, in both phases, also with every node set
  from a settled transient (.nodeset), and the failure follows the two
  middle lumped points whatever their size above one column. The noise
  testbench therefore takes each operating point from ngspice's transient
  operating point (optran), which holds every source at its value at time
  zero. Started with the row's decoupling uncharged, that transient stopped
  at the tester's VREF resistor, so each bench supply now rises through
  3 mohm into 100 uF. With S_RST open from the start, nothing set the
  charge that each summing node keeps, and VOUT ended near 0.67 V, so
  noiseless bench paths join VOUT to SN for the first 3 us. An ideal switch
  stopped the transient where it opened, so the paths are smooth
  conductances, below 1e-14 S when the transient ends (bank_noise).

Offset after CDS carried the OTA's offset
  With S_RST shorting Cf in reset, the output returned to VREF plus the
  OTA's offset, so the column offset after CDS spread as the OTA's own:
  576 uV sigma input-referred over 30 samples at tt, against the bank's
  0.5 mV row, with a correlation of 0.999 against the offset before CDS.
  Cf is now an array whose output-side plates sit at VREF in reset and
  move to VOUT once S_RST is open, so Cf stores the offset and only S_RST's
  charge injection remains (column_offset at tt, 30 samples).

Operating point stalled by the break-before-make pair
  The first array took its CFB phases from a cross-coupled NOR pair, which
  holds two states whenever both inputs sit low. Newton iteration, gmin
  stepping and source stepping all failed on the column in 7 of 30
  mismatch samples at tt, and on the channel at gain 1. With the pair
  replaced by bench phases, every sample converged. The phases now decode
  three taps of a delay line without feedback: the VREF switches follow
  the first tap and the VOUT switches wait for the first and the third, so
  the two never overlap by the middle tap's delay (column_offset and
  gain_modes at tt).

Tester record that is not text
  A record beginning with the bytes ff fe stopped the tester procedure with
  a UnicodeDecodeError and its traceback. A record that cannot be decoded
  is now refused with one line that names the file, as a garbled number is
  (tests/cases/tester/utf16.txt).

Bank transients crawling at slow and -20 C
  With the array's logic in every column, the bank's step bench had not
  finished after 30 minutes at slow, its 100 ns start-up took 1,623 CPU s
  there against 230 s at tt, and the model's step bench and the 100 us
  start-up of the single channel stopped on a timestep too small. gmin
  stepping failed at every try, and the kit's MOS there leave nodes that
  only off channels join all but floating. These four decks now set
  SPICE's usual 1e-12 S from each node to ground (rshunt), which gives
  554 CPU s for bank_step and 217 s for bank_startup at slow (development
  runs of the same decks). At SN it leaks 1.2 pA, a few microvolts at the
  output over a signal phase. Set for every bench at first, it stopped the
  operating point of gain 8 in the 1 Gohm loop of gain_modes at tt and
  slow, so it stands only in the decks that need it. In bank_startup it
  stopped the 100 us ramp at tt with a time step too small at 48 us, where
  the phase drivers' latches flip on the rising rails, so there it is set
  for the 100 ns ramp alone (523 CPU s for the 100 us ramp without it, 259 s
  for the 100 ns ramp at slow with it, development runs).

Co-simulated benches slowed by the clock's input buffer
  With the array, the channel's first full run spent 24.7 CPU minutes on
  the ramp and 13.0 on the test-mode bench, nine times the cost per
  simulated microsecond of the same channel with bench-source phases. The
  ramp took 68 time steps in each 50 ns clock period, at a median of 61
  ps, because the bench clock reached the co-simulated logic through a kit
  input buffer whose fast internal edges the solver resolved at every clock
  edge. The clock now reaches the logic's bridge straight from its source
  with its 1 ns edges, and the ramp at tt takes 125 CPU s instead of 528,
  with every settled output within 1 uV of the earlier run (a development
  run of the ramp at tt against the first full run with the array). A digital
  oscillator in the source's place stopped the transient with a time step
  too small at the sequencer's first output edge.

Noise post-processing of the bank in quadratic time
  Reading the bank's noise plot took over five CPU minutes after its
  simulation, because each of its tens of thousands of lines was matched
  against every other to find the device it belongs to. The look-ups now
  go by sorted order and by the name's own underscores, and the same files
  give the same figures in half a second.

Offset after CDS moving with AVDD
  The first array left the offset after CDS at -0.3 mV at slow and 1.3 mV
  at fast, and it moved 0.9 mV at fast when AVDD fell from 3.6 to 3.4 V,
  because S_RST's NMOS charge grows with its gate swing while its PMOS's
  does not, and Cf now keeps what S_RST leaves on SN. The near and far
  columns of the bank open S_RST on rails that differ by their bounce, so
  the near-far offset reached 499 uV at fast against the 500 uV row.
  Half-size dummies on SN, switched the other way, leave 0.16 to 0.19 mV
  over the corners and 0.1 mV of change for the same 0.2 V (offset at
  every corner, development runs of the sensitivity).

Bank benches too slow for the modes' rows
  The modes add rows at every corner, and the CI run of the array had 0.9
  minutes of wall time to spare, set by the bank's longest transients. A
  6 us transient of the held bank took 231 CPU s with ngspice's own Sparse
  1.3 solver and 121 s with KLU, with its outputs within 1.2 uV (fast,
  85 C, development runs on bank_noise's held bank). KLU is no general
  cure: bank_step's clocked rows at fast ran over 17 CPU minutes with it
  against 6.9 with Sparse 1.3 before the run was stopped, the slow supply
  ramp of bank_startup took 414 s against about 360, and ngspice's noise
  analysis refuses it. The held bank (bank_dc, 106 s at tt against about
  180) and bank_startup's 100 ns ramp (115 s at tt against about 260) now
  solve with KLU, and every other deck keeps Sparse 1.3.

Operating point of gains 1 and 8 with mismatch
  The amplify-phase operating point at gain 1 failed in the loop testbench
  at tt and -20 C and in up to 7 of 30 column_match samples, and each
  failure voided the whole sample with its gain-4 figure. Gmin stepping
  pulled the CFB delay chain's weak inverters and the gain latches off
  their states, and nodesets, solver options or a smaller DC resistor from
  VOUT to SN alone each mended some samples and broke others. At gains 1
  and 8 only, the three testbenches now hold VOUT to SN by 1 kohm in DC and
  the usual 1 Gohm in AC and noise, and tie the gain latches and the CFB
  phase logic through 100 ohm to the rail that each holds in that gain and
  phase, in DC only (benches/models/cds_op_pins.sp). At the solution those
  nodes sit on their rails, so the ties carry no current, and the noise
  estimates came out the same with and without them (development runs at
  tt, slow and fast). Note that the ties would hide a latch that settles the
  wrong way in those runs, and gain_modes checks the same logic without
  them at every corner. The gain-4 runs keep their netlists.

Noise at gain 1 over the gain-4 bar
  The estimate at gain 1 reads 273 to 283 uV against the 250 uV that the
  gain-4 row allows (noise_gain1, a stretch row, development runs at 85 C
  at each corner). Its reset term alone is 214 to 235 uV: the reset sample
  holds kT/C on Cs, the eight selected Cf units and Cp, about 2.1 pF, and
  it reaches the input at a gain of 1. Gain 1 serves bright scenes, where
  the pixel's shot noise is far above it, so the design keeps it. The term
  is sqrt(kT C) / Cs for that C, so lowering it would take larger units,
  and a larger array at every gain.

Gain match at gain 8 over the gain-4 bar
  Gain 8 uses one 125 fF Cf unit, whose own mismatch against the eight Cs
  units gives 0.133 % (sigma/mean of 30 samples at tt, column_match),
  against the 0.1 % of the gain-4 row, where two units average it. The row
  at gain 8 is a stretch row, printed beside gain 4's. Doubling the unit
  would double the array's area at every gain.

Lumped columns' summing nodes left off the bank's pins
  A '+' left at the end of each lumped column's SN node (sn_g1+, sn_m1+,
  sn_m2+) in the bank's netlist, where a continuation line had been
  joined, kept those nodes off the bank's pins sn_g1, sn_m1 and sn_m2. In
  the transient benches nothing else reaches those pins, but in the held
  bank of the noise testbench the 1 Gohm and the start-up path from VOUT
  to SN ended on unconnected pins, so the lumped columns' summing nodes
  kept whatever charge the transient left them. With the names joined the
  row noise fraction at fast and 85 C reads 0.0415121 against 0.0415119
  before (bank_noise, development runs on the same commit).
