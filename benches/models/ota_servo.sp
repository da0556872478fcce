* Three OTAs servoed to the output levels

* feed the supply, and VREF through the channel's 1 kohm and 10 pF
vdd avdd 0 {vdd}
xvref vref 0 reference_level level=1.2

xbias avdd 0 vref vbn vbp vcn vcp vrn vrp bias

* place one ota for each output level, all on one bias
xlow  vref inn_low  out_low  avdd 0 vbn vbp vcn vcp vrn vrp ota
xmid  vref inn_mid  out_mid  avdd 0 vbn vbp vcn vcp vrn vrp ota
xhigh vref inn_high out_high avdd 0 vbn vbp vcn vcp vrn vrp ota
xcload_low  out_low  0 cap_cmim w=29.4u l=29.4u
xcload_mid  out_mid  0 cap_cmim w=29.4u l=29.4u
xcload_high out_high 0 cap_cmim w=29.4u l=29.4u

* servo each output to its level, at DC only
* Each bench source moves its (-) input until the output sits at its level. The inductor opens
* the servo above a few microhertz, and the 1 F capacitor then couples the AC stimulus in.
* The servo gain of 10 leaves a tenth of the offset at the output.
eservo_low  servo_low  0 vol='v(vref) + 10 * (v(out_low) - 1.2)'
eservo_mid  servo_mid  0 vol='v(vref) + 10 * (v(out_mid) - 1.8)'
eservo_high servo_high 0 vol='v(vref) + 10 * (v(out_high) - 2.4)'
lservo_low  servo_low  inn_low  1e12
lservo_mid  servo_mid  inn_mid  1e12
lservo_high servo_high inn_high 1e12
vstim stim 0 dc 0 ac 1
cstim_low  stim inn_low  1
cstim_mid  stim inn_mid  1
cstim_high stim inn_high 1
.nodeset v(inn_low)=1.2 v(inn_mid)=1.2 v(inn_high)=1.2 v(out_low)=1.2 v(out_mid)=1.8 v(out_high)=2.4
