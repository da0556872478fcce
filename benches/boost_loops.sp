* Local loops of both boosters

.include benches/models/references.sp

* feed the supply, VREF and the bias as in ota_gain
vdd avdd 0 {vdd}
xvref vref 0 reference_level level=1.2
xbias avdd 0 vref vbn vbp vcn vcp vrn vrp bias

* build the ota from its three blocks, with a break at each booster output
* vbreak_n and ibreak_n sit between booster_n's output (gn2_booster) and the M4 gate (gn2_gate),
* and vbreak_p and ibreak_p do the same for booster_p. All four are zero at DC, and each
* current source feeds the + side of its voltage source, as the two-injection method needs.
xbranch vref inn out avdd 0 gn2_gate xn2 gp2_gate xp2 vbn vcn vcp ota_branch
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

* load as in ota_gain
xcload out 0 cap_cmim w=29.4u l=29.4u

* servo the output to mid-range at DC only, as in ota_gain
eservo servo 0 vol='v(vref) + 10 * (v(out) - 1.8)'
lservo servo inn 1e12
cservo inn 0 1
.nodeset v(inn)=1.2 v(out)=1.8

.control
save v(gn2_gate) v(gn2_booster) v(gp2_gate) v(gp2_booster) i(vbreak_n) i(vbreak_p) v(out)

* stop when the operating point missed mid-range
op
let servo_error = abs(v(out) - 1.8)
if servo_error > 0.01
  echo "servo missed mid-range, no margin reported"
  quit 1
end

set wr_singlescale
set wr_vecnames
set numdgt=12

* open the booster_n loop, voltage then current
alter vbreak_n acmag = 1
ac dec 50 1 1e10
wrdata loop_boost_n_v.dat v(gn2_gate) i(vbreak_n)
alter vbreak_n acmag = 0
alter ibreak_n acmag = 1
ac dec 50 1 1e10
wrdata loop_boost_n_i.dat v(gn2_gate) i(vbreak_n)
alter ibreak_n acmag = 0

* open the booster_p loop, voltage then current
alter vbreak_p acmag = 1
ac dec 50 1 1e10
wrdata loop_boost_p_v.dat v(gp2_gate) i(vbreak_p)
alter vbreak_p acmag = 0
alter ibreak_p acmag = 1
ac dec 50 1 1e10
wrdata loop_boost_p_i.dat v(gp2_gate) i(vbreak_p)

* print the CPU time of this ngspice process
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
