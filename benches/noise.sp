* Input-referred noise estimate of the channel

.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include spice/homogain_core.sp
.include benches/models/held_channel.sp

* channel, probe at the OTA (+) input for the noise gain
xchannel avdd 0 dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb vout sn ota_p vout homogain_core
vprobe ota_p vref dc 0 ac 0
xnext vout 0 next_stage

* operating point of the open summing node
* The same 1 Gohm as in the loop testbench. It makes no noise.
rdc vout sn 1e9 noisy=0

* charge probe of the summing node
* When S_RST opens, SN keeps the charge Cs (v(sn) - v(bp)) + Cp v(sn). This
* noiseless probe reads (1 + Cp/Cs) v(sn), so the noise of v(charge, bp) is
* that charge referred to the input. Its gain is set once Cp is measured.
echarge charge 0 sn 0 1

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
let charge_gain = 1 + cp/$cs_value
set charge_gain_value = $&charge_gain
echo "cs_f = $cs_value"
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
noise v(charge, xchannel.xframe.xcds.bp) vfd dec 20 1k 10g 1
let noise_reset_v = onoise_total
echo "noise_reset_v = $&noise_reset_v"
print all > noise_reset_parts.txt

* reset phase: node reading at SN, the bound
noise v(sn) vfd dec 20 1k 10g
let noise_reset_node_v = onoise_total
echo "noise_reset_node_v = $&noise_reset_node_v"

shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
