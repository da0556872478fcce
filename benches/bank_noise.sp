* Row noise of the bank, an estimate from .noise

* Row noise is the noise that every column shares: the bias generator, the
* groups' regenerators, the lines and rails, the tester's levels with the
* row's decoupling, and what the other columns put on those shared nodes.
* It is read at the far column, the end of every line, as every noise source
* outside the column's own devices, its pixel and its next stage, referred
* to the input as the channel's noise testbench refers it. It is an estimate
* from .noise at the held reset and amplify operating points, not a periodic
* noise analysis of the clocked bank.

.include spice/homogain_bank.sp
.include benches/models/lumped_columns.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/bank_noise/held_bank.sp
.include benches/models/gain_pins.sp

* charge probe of the far summing node
* When S_RST opens, SN keeps the charge Cs (v(sn) - v(bp)) + Cp v(sn) +
* Cf (v(sn) - v(cfb)), with CFB at VREF. The bank runs at gain 4, where Cf is
* group c. The noiseless probe reads (1 + (Cf + Cp)/Cs) v(sn) - Cf/Cs v(cfb),
* so the noise of v(charge, bp) is that charge referred to the input. Its
* gains are set from the amplify phase.
echarge charge charge_c sn_far 0 1
echarge_c charge_c 0 xbank.xfar.xcds.cfb_c 0 0

* The held bank of bank_dc solves with KLU, but ngspice's noise analysis
* does not support it, so this one keeps Sparse 1.3.
.control
set numdgt=7

* operating points by a transient from zero
* Newton iteration from ngspice's own start does not converge on the full
* bank in either phase, so every analysis takes its operating point from an
* 6 us transient with its sources held at their DC values, long enough for
* the groups' lines to charge and the start-up paths to open (start_gate is
* about 0.3 V at its end).
optran 0 0 0 50n 6u 0

* amplify phase: gain from the far column's VREF
* The gain from VREF to VOUT is 1 + (Cs + Cp)/Cf, which sets Cp. It is read
* against the column's own end of the VREF line, and it also shows that the
* OTA holds its loop at this operating point.
alter vvref acmag=1
ac lin 1 100k 100k
let vref_gain = mag(v(vout_far)/v(xbank.vref_far))
echo "vref_gain_far = $&vref_gain"

* capacitors at the corner
let cs = @c.xbank.xfar.xcds.xcs1.c1[capacitance] + @c.xbank.xfar.xcds.xcs2.c1[capacitance]
let cs = cs + @c.xbank.xfar.xcds.xcs3.c1[capacitance] + @c.xbank.xfar.xcds.xcs4.c1[capacitance]
let cs = cs + @c.xbank.xfar.xcds.xcs5.c1[capacitance] + @c.xbank.xfar.xcds.xcs6.c1[capacitance]
let cs = cs + @c.xbank.xfar.xcds.xcs7.c1[capacitance] + @c.xbank.xfar.xcds.xcs8.c1[capacitance]
let cf = @c.xbank.xfar.xcds.xcfc1.c1[capacitance] + @c.xbank.xfar.xcds.xcfc2.c1[capacitance]
let cl = @c.xbank.xnext_far.xchold.c1[capacitance]
echo "cs_far_f = $&cs"
echo "cf_far_f = $&cf"
echo "cl_far_f = $&cl"
set cs_value = $&cs
set cf_value = $&cf

let cp = $cf_value*(vref_gain - 1) - $cs_value
let charge_gain = 1 + ($cf_value + cp)/$cs_value
let cfb_gain = -$cf_value/$cs_value
echo "cp_far_f = $&cp"
set charge_gain_value = $&charge_gain
set cfb_gain_value = $&cfb_gain
alter vvref acmag=0

* amplify phase: the far column's own gain
alter vfd acmag=1
ac lin 1 100k 100k
let channel_gain = mag(v(vout_far)/v(col_far))
echo "channel_gain = $&channel_gain"
echo "cf_f = $cf_value"
alter vfd acmag=0

* amplify phase: what the next stage's capacitor holds
noise v(xbank.xnext_far.hold) vfd dec 10 1k 10g 1
let noise_signal_far_v = onoise_total
echo "noise_signal_far_v = $&noise_signal_far_v"
print all > noise_signal_far_parts.txt

* reset phase: the charge that SN keeps
alterparam reset_phase=1
reset
optran 0 0 0 50n 6u 0
alter echarge gain = $charge_gain_value
alter echarge_c gain = $cfb_gain_value
noise v(charge, xbank.xfar.xcds.bp) vfd dec 10 1k 10g 1
let noise_reset_far_v = onoise_total
echo "noise_reset_far_v = $&noise_reset_far_v"
print all > noise_reset_far_parts.txt

shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
