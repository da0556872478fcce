* CDS loop gain in the amplify and reset phases

.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include spice/homogain_core.sp
.include benches/models/held_channel.sp
.include benches/models/gain_pins.sp
.include benches/models/cds_op_pins.sp

.param gain=4

* channel, probe at the OTA output
* Every feedback path of both phases passes through the OTA's output pin.
xchannel avdd 0 dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout sn vref loop_p homogain_core
xgain gain1 gain0 0 gain_pins gain={gain}
vloop loop_p vout dc 0 ac 1
iloop 0 loop_p dc 0 ac 0
xnext vout 0 next_stage

* operating point of the open summing node
* With S_RST open SN has no DC path. An ideal 1 Gohm bench resistor, far
* above any kit resistor, holds VOUT at VREF plus the offset in DC and
* opens above 1 kHz. A larger one lets the junction leakage at SN (a few pA
* at 85 C) pull VOUT off VREF. It makes no noise.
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

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(loop_p) i(vloop) v(vout) v(sn)

* amplify phase
op
print v(vout) v(sn)
ac dec 50 1 10g
wrdata loop_amplify_v.dat v(loop_p) i(vloop)
alter vloop acmag=0
alter iloop acmag=1
ac dec 50 1 10g
wrdata loop_amplify_i.dat v(loop_p) i(vloop)

* reset phase
alterparam reset_phase=1
reset
op
print v(vout) v(sn)
ac dec 50 1 10g
wrdata loop_reset_v.dat v(loop_p) i(vloop)
alter vloop acmag=0
alter iloop acmag=1
ac dec 50 1 10g
wrdata loop_reset_i.dat v(loop_p) i(vloop)

* amplify phase at gain 1
* Each analysis finds its own operating point, so no op runs here. The old
* plots go first, so that a failed analysis leaves nothing to write.
alterparam gain=1
alterparam reset_phase=0
reset
destroy all
ac dec 50 1 10g
wrdata loop_amplify_g1_v.dat v(loop_p) i(vloop)
alter vloop acmag=0
alter iloop acmag=1
ac dec 50 1 10g
wrdata loop_amplify_g1_i.dat v(loop_p) i(vloop)

* reset phase at gain 1
* The selected Cf units sit on SN with CFB at VREF, so this loop carries 8
* units against the 2 of gain 4 and depends on the gain as well.
alterparam reset_phase=1
reset
destroy all
ac dec 50 1 10g
wrdata loop_reset_g1_v.dat v(loop_p) i(vloop)
alter vloop acmag=0
alter iloop acmag=1
ac dec 50 1 10g
wrdata loop_reset_g1_i.dat v(loop_p) i(vloop)

shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
