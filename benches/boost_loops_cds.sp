* Booster loops inside the closed CDS loop

.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include spice/homogain_core.sp
.include benches/models/held_channel.sp
.include benches/models/gain_pins.sp

* channel with the ota built from its three cells
* Each booster loop is broken at the booster's output as in boost_loops. The
* main loop stays closed through Cs, Cf and S_RST.
xframe avdd 0 dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout sn vbn vbp vcn vcp vrn vrp
+ homogain_frame
xgain gain1 gain0 0 gain_pins gain=4
xbranch vref sn vout avdd 0 gn2_gate xn2 gp2_gate xp2 vbn vcn vcp ota_branch
xbn xn2 vrn gn2_booster avdd 0 vbp vbn vcn booster_n
xbp xp2 vrp gp2_booster avdd 0 vbn vbp vcp booster_p
vbreak_n gn2_gate gn2_booster dc 0 ac 0
ibreak_n 0 gn2_gate dc 0 ac 0
vbreak_p gp2_gate gp2_booster dc 0 ac 0
ibreak_p 0 gp2_gate dc 0 ac 0

* wire loads between the cells, as in the ota wrapper
xwxn2 xn2 0 cparasitic c=3f
xwgn2 gn2_gate 0 cparasitic c=3f
xwxp2 xp2 0 cparasitic c=3f
xwgp2 gp2_gate 0 cparasitic c=3f
xwvout vout 0 cparasitic c=8f
xnext vout 0 next_stage

* operating point of the open summing node, as in the loop testbench
rdc vout sn 1e9 noisy=0

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(gn2_gate) v(gp2_gate) i(vbreak_n) i(vbreak_p) v(vout) v(sn)

* amplify phase, then reset phase
foreach reset_value 0 1
  set phase = amplify
  if $reset_value = 1
    set phase = reset
    alterparam reset_phase=1
    reset
  end
  op
  print v(vout) v(sn)

  * open the booster_n loop, voltage then current
  alter vbreak_n acmag = 1
  ac dec 50 1 10g
  wrdata loop_boost_n_{$phase}_v.dat v(gn2_gate) i(vbreak_n)
  alter vbreak_n acmag = 0
  alter ibreak_n acmag = 1
  ac dec 50 1 10g
  wrdata loop_boost_n_{$phase}_i.dat v(gn2_gate) i(vbreak_n)
  alter ibreak_n acmag = 0

  * open the booster_p loop, voltage then current
  alter vbreak_p acmag = 1
  ac dec 50 1 10g
  wrdata loop_boost_p_{$phase}_v.dat v(gp2_gate) i(vbreak_p)
  alter vbreak_p acmag = 0
  alter ibreak_p acmag = 1
  ac dec 50 1 10g
  wrdata loop_boost_p_{$phase}_i.dat v(gp2_gate) i(vbreak_p)
  alter ibreak_p acmag = 0
end

shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
