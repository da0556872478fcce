* Closed-loop gain of one bank column

.include spice/homogain_column.sp
.include spice/bank_bias.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include benches/models/held_channel.sp
.include benches/models/gain_pins.sp
.include benches/models/cds_op_pins.sp

.param gain=4

* Keep the operating point of every AC run as a plot of its own, so that
* each mode needs one operating point, not two.
.option keepopinfo

* bank bias with one group on its first line
* The other 15 lines end in one diode of the group's size, so the core and
* its cascodes carry the whole bank's load. The 0 V source reads their current.
xbank avdd 0 line1 other other other other other other other other other other other other other
+ other other bank_bias
xgroup avdd 0 vref line1 vbn vbp vcn vcp vrn vrp group_bias
vother other other_diode dc 0
xother_groups other_diode other_diode 0 0 sg13_hv_nmos w=22u l=2u ng=2 m=15

* column in its amplify phase
xcolumn avdd 0 dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout sn vbn vbp vcn vcp vrn vrp
+ homogain_column
xgain gain1 gain0 0 gain_pins gain={gain}
xnext vout 0 next_stage

* operating point of the open summing node
* The 1 Gohm noiseless bench resistor of the loop testbench holds VOUT at
* VREF plus the offset in DC and opens above 1 kHz.
* The other gains take 1 kohm in DC and the same 1 Gohm in AC and noise
* (ac=), and DC pins on the stage's logic (cds_op_pins). With 1 Gohm in DC
* the gain-1 operating point failed in the loop testbench at tt and -20 C
* and in up to 7 of 30 column_match samples. 1 kohm alone left 4 of 30
* without one, and 1 kohm with pins on the gain latches alone 5 of 30. With
* the phase logic pinned too, all 30 converged. Gain 4 keeps its resistor.
.if (gain == 4)
rdc vout sn 1e9 noisy=0
.else
rdc vout sn 1k ac=1e9 noisy=0
xpins xcolumn.xcds.g1 xcolumn.xcds.g1_b xcolumn.xcds.g0 xcolumn.xcds.g0_b xcolumn.xcds.rst_d1 xcolumn.xcds.rst_d2 xcolumn.xcds.rst_d3 xcolumn.xcds.ref_x xcolumn.xcds.phi_ref_b xcolumn.xcds.phi_ref xcolumn.xcds.out_x xcolumn.xcds.phi_out
+ avdd 0 cds_op_pins gain={gain} reset_phase={reset_phase}
.endif

.control
set numdgt=9

* gain from the column at 100 kHz
alter vfd acmag=1
ac lin 1 100k 100k
let gain = mag(v(vout)/v(col))

* operating point of that run
setplot previous
let vout_op = v(vout)
let vref_op = v(vref)
let line_current = i(vother)/15
echo "vout_op = $&vout_op"
echo "vref_op = $&vref_op"
echo "line_current_a = $&line_current"
let vout_error = abs(vout_op - vref_op)
set vout_error_value = $&vout_error
setplot next

* A column whose output sits off VREF is not in its amplify phase, so no
* gain is printed and the row finds no figure.
if $vout_error_value < 0.05
  print gain
else
  echo "column_match: VOUT is $vout_error_value V off VREF at the operating point, no gain printed"
end

* gains 1 and 8 in the same sample
* The sample keeps its mismatch across the reset. The old plots go first,
* so that a failed analysis leaves no gain to print.
foreach mode 1 8
  alterparam gain = $mode
  reset
  destroy all
  alter vfd acmag=1
  ac lin 1 100k 100k
  let gain_g{$mode} = mag(v(vout)/v(col))
  setplot previous
  let vout_error = abs(v(vout) - v(vref))
  set vout_error_value = $&vout_error
  setplot next
  if $vout_error_value < 0.05
    print gain_g{$mode}
  else
    echo "column_match: VOUT is $vout_error_value V off VREF at gain $mode, no gain printed"
  end
end

shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
