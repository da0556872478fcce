* OTA open-loop gain across the output range

.include benches/models/references.sp
.include spice/ota.sp
.include spice/bias.sp

.param level=1.8

* feed the supply, and VREF through the channel's 1 kohm and 10 pF
vdd avdd 0 {vdd}
xvref vref 0 reference_level level=1.2
xbias avdd 0 vref vbn vbp vcn vcp vrn vrp bias

* one OTA with both boosters, loaded as in the gain testbench
xota vref inn out avdd 0 vbn vbp vcn vcp vrn vrp ota
xcload out 0 cap_cmim w=29.4u l=29.4u

* servo the output to the level at DC only
* Same servo as the gain testbench: a gain of 10, opened above a few microhertz
* by the inductor, with the AC stimulus coupled in through 1 F.
eservo servo 0 vol='v(vref) + 10 * (v(out) - level)'
lservo servo inn 1e12
vstim stim 0 dc 0 ac 1
cstim stim inn 1
.nodeset v(inn)=1.2 v(out)={level}

.control
save v(vref) v(inn) v(out)

* step the output level from 1.2 V to 2.4 V
foreach millivolts 1200 1300 1400 1500 1600 1700 1800 1900 2000 2100 2200 2300 2400
  let volts = $millivolts / 1000
  alterparam level = $&volts
  reset
  op
  let vout_op = v(out)
  echo "vout_$millivolts = $&vout_op"
  ac dec 5 0.1 10
  let gain = db(v(out) / (v(vref) - v(inn)))
  let gain_low_frequency = gain[0]
  echo "gain_db_$millivolts = $&gain_low_frequency"
end

* print the CPU time of this ngspice process
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
