* Closed-loop gain of the channel in each gain mode

.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include spice/homogain_channel.sp
.include benches/models/held_channel.sp
.include benches/models/gain_pins.sp

.param gain=4

* channel in its amplify phase
xchannel avdd 0 dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout homogain_channel
xgain gain1 gain0 0 gain_pins gain={gain}
xnext vout 0 next_stage

* operating point of the open summing node
* The same 1 Gohm as in the loop testbench. Against the 125 fF of gain 8 it
* takes 0.01 % off the gain at 100 kHz.
rdc vout xchannel.sn 1e9 noisy=0

.control
set numdgt=7

* Run every mode from its own operating point, because the gain pins steer
* the array's switches and their level shifters only at DC. A mode whose
* output sits off VREF is not in its amplify phase and prints no gain.
foreach mode 1 2 4 8
  alterparam gain = $mode
  reset
  op
  let vout_error = abs(v(vout) - v(vref))
  if vout_error gt 0.05
    echo "gain_modes: VOUT is $&vout_error V off VREF at gain $mode, no gain printed"
  else
    alter vfd acmag=1
    ac lin 1 100k 100k
    let mode_gain = mag(v(vout)/v(col))
    echo "gain_$mode = $&mode_gain"
    alter vfd acmag=0
  end
end

shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
