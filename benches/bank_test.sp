* Test-mode gain of the bank's columns

.include spice/homogain_bank.sp
.include benches/models/lumped_columns.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/models/bank_fixture.sp
.include benches/models/gain_pins.sp

* gain mode of the run
.param gain=4
.csparam gain={gain}

* rows
* Row 0 is a normal row with no signal and row 1 a normal row in which every
* column falls by about 0.25 V. Row 2 is the test zero and row 3 the test
* step, in which every column's BP moves from VTA to VTB. Normal rows are
* 32 clocks (8 reset and 20 signal), and the test-zero row one more for its
* break clock.
.param t0=2012.5n reset_clocks=8 signal_clocks=20
.param trow={(reset_clocks + signal_clocks + 4)*50n}
.param ttransfer={reset_clocks*50n + 25n} tedge=5n
.param drop={0.25/0.85}

* supplies, ramped up, with the pixels on a source of their own
vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})
vdvdd dvdd 0 dc {vdig} pwl(0 0 100n {vdig})
vpixel pixel_supply 0 dc {vdd} pwl(0 0 100n {vdd})

* pixels, every column alike
vfd fd 0 pwl(0 2.6 {t0+trow+ttransfer} 2.6 {t0+trow+ttransfer+tedge} {2.6-drop}
+ {t0+2*trow+5n} {2.6-drop} {t0+2*trow+5n+tedge} 2.6)

xfixture fd avdd dvdd pixel_supply vref vta vtb
+ col_near vout_near col_dark vout_dark col_far vout_far ph_rst ph_col ph_ta ph_tb sample
+ bank_test_fixture t0={t0} reset_clocks={reset_clocks} signal_clocks={signal_clocks} gain={gain}

* save rows 0 to 3
.tran 20n {t0 + 4*trow + 100n} {t0 - 100n}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vout_near) v(vout_far) v(vout_dark) v(col_near) v(col_far) v(col_dark) v(ph_rst) v(sample)
+ v(vta) v(vtb) v(vref) v(ph_tb) v.xfixture.xvtb.vlevel#branch
run
wrdata bank_test.dat v(vout_near) v(vout_far) v(vout_dark) v(col_near) v(col_far) v(col_dark) v(ph_rst)
+ v(sample) v(vta) v(vtb) v(vref) v(ph_tb) v.xfixture.xvtb.vlevel#branch
echo nominal_gain = $&gain
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
