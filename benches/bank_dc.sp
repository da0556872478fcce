* Supply currents of the bank held in reset

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/homogain_bank.sp
.include benches/models/lumped_columns.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include benches/models/gain_pins.sp

* KLU solver
* KLU factors the held bank's matrix in about half the time of ngspice's
* own Sparse 1.3 (a 6 us transient of the held bank took 121 against 231 CPU
* s at fast, 85 C, outputs within 1.2 uV), but it took over twice as long
* as Sparse 1.3 on bank_step's clocked rows, so only this bench takes it.
.options klu

* supplies, levels and phases, ramped up together
* S_RST and S_COL are closed and the test switches open, and no clock runs,
* so the run is short. The groups' bias lines charge in about 1 us, and the near column's current still moves by 0.2 % between 1.5 and 3 us.
vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})
vdvdd dvdd 0 dc {vdig} pwl(0 0 100n {vdig})
vpixel pixel_supply 0 dc {vdd} pwl(0 0 100n {vdd})
xvref vref 0 tester_level level=1.2
xvta vta 0 tester_level level=1.5
xvtb vtb 0 tester_level level=1.25
vph_rst ph_rst 0 dc {vdig} pwl(0 0 100n {vdig})
vph_col ph_col 0 dc {vdig} pwl(0 0 100n {vdig})
vph_ta ph_ta 0 dc 0
vph_tb ph_tb 0 dc 0
vfd fd 0 dc 2.6
vfd_dark fd_dark 0 dc 2.6

xbank avdd 0 dvdd vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 fd fd_dark pixel_supply
+ col_near vout_near sn_near col_dark vout_dark sn_dark col_far vout_far sn_far
+ vout_g1 sn_g1 vout_m1 sn_m1 vout_m2 sn_m2 vout_g16 sn_g16 homogain_bank
xgain gain1 gain0 0 gain_pins gain=4

.tran 20n 5u

.control
set numdgt=9
save vavdd#branch v.xbank.vnear_avdd#branch v.xbank.vfar_avdd#branch v.xbank.vdark_avdd#branch
+ v.xbank.vbias_avdd#branch v.xbank.vg1_avdd#branch v(vout_near) v(vout_far) v(vref)
run

* average over the last microsecond, and once more over the half before it
meas tran near_a avg v.xbank.vnear_avdd#branch from=4u to=5u
meas tran far_a avg v.xbank.vfar_avdd#branch from=4u to=5u
meas tran dark_a avg v.xbank.vdark_avdd#branch from=4u to=5u
meas tran bias_a avg v.xbank.vbias_avdd#branch from=4u to=5u
meas tran group_a avg v.xbank.vg1_avdd#branch from=4u to=5u
meas tran supply_a avg vavdd#branch from=4u to=5u
meas tran near_early_a avg v.xbank.vnear_avdd#branch from=3.5u to=4u
meas tran vout_near_v avg v(vout_near) from=4u to=5u
meas tran vout_far_v avg v(vout_far) from=4u to=5u
meas tran vref_v avg v(vref) from=4u to=5u
let row_a = -supply_a
echo "row_a = $&row_a"
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
