* Input-referred noise estimate of the channel

.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include spice/homogain_core.sp
.include benches/models/held_channel.sp
.include benches/models/gain_pins.sp
.include benches/models/cds_op_pins.sp

.param gain=4

* Keep the operating point of every AC run as a plot of its own, so that
* the other gains read theirs without a separate op.
.option keepopinfo

* channel, probe at the OTA (+) input for the noise gain
xchannel avdd 0 dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout sn ota_p vout homogain_core
xgain gain1 gain0 0 gain_pins gain={gain}
vprobe ota_p vref dc 0 ac 0
xnext vout 0 next_stage

* operating point of the open summing node
* The same 1 Gohm as in the loop testbench. It makes no noise.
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
xpins xchannel.xframe.xcds.g1 xchannel.xframe.xcds.g1_b xchannel.xframe.xcds.g0 xchannel.xframe.xcds.g0_b xchannel.xframe.xcds.rst_d1 xchannel.xframe.xcds.rst_d2 xchannel.xframe.xcds.rst_d3 xchannel.xframe.xcds.ref_x xchannel.xframe.xcds.phi_ref_b xchannel.xframe.xcds.phi_ref xchannel.xframe.xcds.out_x xchannel.xframe.xcds.phi_out
+ avdd 0 cds_op_pins gain={gain} reset_phase={reset_phase}
.endif

* charge probe of the summing node
* When S_RST opens, SN keeps the charge Cs (v(sn) - v(bp)) + Cp v(sn) and,
* on each selected Cf group k, Cf_k (v(sn) - v(cfb_k)), with CFB at VREF.
* These noiseless probes read (1 + (Cf + Cp)/Cs) v(sn) - sum Cf_k/Cs v(cfb_k),
* so the noise of v(charge, bp) is that charge referred to the input. Their
* gains are set once Cp is measured and the selected groups are known.
echarge charge charge_a sn 0 1
echarge_a charge_a charge_b xchannel.xframe.xcds.cfb_a 0 0
echarge_b charge_b charge_c xchannel.xframe.xcds.cfb_b 0 0
echarge_c charge_c charge_d xchannel.xframe.xcds.cfb_c 0 0
echarge_d charge_d 0 xchannel.xframe.xcds.cfb_d 0 0

.control
set numdgt=7

* signal phase: operating point
op
let vout_op = v(vout)
let vref_op = v(vref)
echo "vout_op = $&vout_op"
echo "vref_op = $&vref_op"

* capacitors at the corner
* Vectors belong to the plot that made them, so the figures are kept as
* variables across the AC runs below.
let cs = @c.xchannel.xframe.xcds.xcs1.c1[capacitance] + @c.xchannel.xframe.xcds.xcs2.c1[capacitance]
let cs = cs + @c.xchannel.xframe.xcds.xcs3.c1[capacitance] + @c.xchannel.xframe.xcds.xcs4.c1[capacitance]
let cs = cs + @c.xchannel.xframe.xcds.xcs5.c1[capacitance] + @c.xchannel.xframe.xcds.xcs6.c1[capacitance]
let cs = cs + @c.xchannel.xframe.xcds.xcs7.c1[capacitance] + @c.xchannel.xframe.xcds.xcs8.c1[capacitance]
let cl = @c.xnext.xchold.c1[capacitance]
set cs_value = $&cs
set cl_value = $&cl

* selected Cf groups, read from their CFB-to-VOUT enables
let cf_a = @c.xchannel.xframe.xcds.xcfa1.c1[capacitance]
let cf_b = @c.xchannel.xframe.xcds.xcfb1.c1[capacitance]
let cf_c = @c.xchannel.xframe.xcds.xcfc1.c1[capacitance] + @c.xchannel.xframe.xcds.xcfc2.c1[capacitance]
let cf_d = @c.xchannel.xframe.xcds.xcfd1.c1[capacitance] + @c.xchannel.xframe.xcds.xcfd2.c1[capacitance]
let cf_d = cf_d + @c.xchannel.xframe.xcds.xcfd3.c1[capacitance] + @c.xchannel.xframe.xcds.xcfd4.c1[capacitance]
let selected_a = v(xchannel.xframe.xcds.en_a) gt v(avdd)/2
let selected_b = v(xchannel.xframe.xcds.en_b) gt v(avdd)/2
let selected_c = v(xchannel.xframe.xcds.en_c) gt v(avdd)/2
let selected_d = v(xchannel.xframe.xcds.en_d) gt v(avdd)/2
let cf_a = cf_a*selected_a
let cf_b = cf_b*selected_b
let cf_c = cf_c*selected_c
let cf_d = cf_d*selected_d
let cf = cf_a + cf_b + cf_c + cf_d
set cf_a_value = $&cf_a
set cf_b_value = $&cf_b
set cf_c_value = $&cf_c
set cf_d_value = $&cf_d
set cf_value = $&cf

* parasitic at SN from two closed-loop gains at 100 kHz
* The gain from COL is Cs/Cf and the noise gain from the (+) input is
* 1 + (Cs + Cp)/Cf, so their ratio gives (Cs + Cp)/Cs.
alter vfd acmag=1
ac lin 1 100k 100k
let gain_col = mag(v(vout)/v(col))
set gain_col_value = $&gain_col
alter vfd acmag=0
alter vprobe acmag=1
ac lin 1 100k 100k
let cp = $cs_value*((mag(v(vout)) - 1)/$gain_col_value - 1)
let charge_gain = 1 + ($cf_value + cp)/$cs_value
set charge_gain_value = $&charge_gain
let cfb_gain_a = -$cf_a_value/$cs_value
let cfb_gain_b = -$cf_b_value/$cs_value
let cfb_gain_c = -$cf_c_value/$cs_value
let cfb_gain_d = -$cf_d_value/$cs_value
set cfb_gain_a_value = $&cfb_gain_a
set cfb_gain_b_value = $&cfb_gain_b
set cfb_gain_c_value = $&cfb_gain_c
set cfb_gain_d_value = $&cfb_gain_d
echo "channel_gain = $gain_col_value"
echo "cs_f = $cs_value"
echo "cf_f = $cf_value"
echo "cp_f = $&cp"
echo "cl_f = $cl_value"
alter vprobe acmag=0

* signal phase: what the next stage's capacitor holds
noise v(xnext.hold) vfd dec 20 1k 10g 1
let noise_signal_v = onoise_total
echo "noise_signal_v = $&noise_signal_v"
print all > noise_signal_parts.txt

* signal phase: node reading at VOUT, the bound
noise v(vout) vfd dec 20 1k 10g
let noise_signal_node_v = onoise_total
echo "noise_signal_node_v = $&noise_signal_node_v"

* reset phase: the charge that SN keeps
alterparam reset_phase=1
reset
alter echarge gain = $charge_gain_value
alter echarge_a gain = $cfb_gain_a_value
alter echarge_b gain = $cfb_gain_b_value
alter echarge_c gain = $cfb_gain_c_value
alter echarge_d gain = $cfb_gain_d_value
noise v(charge, xchannel.xframe.xcds.bp) vfd dec 20 1k 10g 1
let noise_reset_v = onoise_total
echo "noise_reset_v = $&noise_reset_v"
print all > noise_reset_parts.txt

* reset phase: node reading at SN, the bound
noise v(sn) vfd dec 20 1k 10g
let noise_reset_node_v = onoise_total
echo "noise_reset_node_v = $&noise_reset_node_v"

* gains 1 and 8
* Each mode repeats the estimate's own analyses, without the node-voltage
* bounds and the reset phase's parts. Cs, Cl and VREF are those of gain 4.
* The old plots go first, so that a failed analysis leaves nothing to read.
foreach mode 1 8

  * select the mode in its signal phase
  alterparam gain = $mode
  alterparam reset_phase = 0
  reset
  destroy all

  * closed-loop gain at 100 kHz
  alter vfd acmag=1
  ac lin 1 100k 100k
  let gain_col = mag(v(vout)/v(col))
  set gain_col_value = $&gain_col

  * read the selected groups at that run's operating point
  setplot previous
  let vout_op = v(vout)
  echo "vout_op_g{$mode} = $&vout_op"
  let cf_a = @c.xchannel.xframe.xcds.xcfa1.c1[capacitance]
  let cf_b = @c.xchannel.xframe.xcds.xcfb1.c1[capacitance]
  let cf_c = @c.xchannel.xframe.xcds.xcfc1.c1[capacitance] + @c.xchannel.xframe.xcds.xcfc2.c1[capacitance]
  let cf_d = @c.xchannel.xframe.xcds.xcfd1.c1[capacitance] + @c.xchannel.xframe.xcds.xcfd2.c1[capacitance]
  let cf_d = cf_d + @c.xchannel.xframe.xcds.xcfd3.c1[capacitance] + @c.xchannel.xframe.xcds.xcfd4.c1[capacitance]
  let cf_a = cf_a*(v(xchannel.xframe.xcds.en_a) gt v(avdd)/2)
  let cf_b = cf_b*(v(xchannel.xframe.xcds.en_b) gt v(avdd)/2)
  let cf_c = cf_c*(v(xchannel.xframe.xcds.en_c) gt v(avdd)/2)
  let cf_d = cf_d*(v(xchannel.xframe.xcds.en_d) gt v(avdd)/2)
  let cf = cf_a + cf_b + cf_c + cf_d
  set cf_value = $&cf
  let cfb_gain_a = -cf_a/$cs_value
  let cfb_gain_b = -cf_b/$cs_value
  let cfb_gain_c = -cf_c/$cs_value
  let cfb_gain_d = -cf_d/$cs_value
  set cfb_gain_a_value = $&cfb_gain_a
  set cfb_gain_b_value = $&cfb_gain_b
  set cfb_gain_c_value = $&cfb_gain_c
  set cfb_gain_d_value = $&cfb_gain_d

  * parasitic at SN from the noise gain
  alter vfd acmag=0
  alter vprobe acmag=1
  ac lin 1 100k 100k
  let cp = $cs_value*((mag(v(vout)) - 1)/$gain_col_value - 1)
  let charge_gain = 1 + ($cf_value + cp)/$cs_value
  set charge_gain_value = $&charge_gain
  echo "channel_gain_g{$mode} = $gain_col_value"
  echo "cf_f_g{$mode} = $cf_value"
  echo "cp_f_g{$mode} = $&cp"
  alter vprobe acmag=0

  * signal phase: what the next stage's capacitor holds
  noise v(xnext.hold) vfd dec 20 1k 10g 1
  let noise_signal_v = onoise_total
  echo "noise_signal_g{$mode}_v = $&noise_signal_v"
  print all > noise_signal_g{$mode}_parts.txt

  * reset phase: the charge that SN keeps
  alterparam reset_phase = 1
  reset
  destroy all
  alter echarge gain = $charge_gain_value
  alter echarge_a gain = $cfb_gain_a_value
  alter echarge_b gain = $cfb_gain_b_value
  alter echarge_c gain = $cfb_gain_c_value
  alter echarge_d gain = $cfb_gain_d_value
  noise v(charge, xchannel.xframe.xcds.bp) vfd dec 20 1k 10g
  let noise_reset_v = onoise_total
  echo "noise_reset_g{$mode}_v = $&noise_reset_v"
end

shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
