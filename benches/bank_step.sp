* Bank with every column stepping at once

.include spice/homogain_bank.sp
.include benches/models/lumped_columns.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/models/bank_fixture.sp
.include benches/models/gain_pins.sp

* SPICE's usual 1e-12 S from every node to ground. Without it this
* transient stalls at slow and -20 C, where nodes that only off channels
* join are all but floating (doc/design_notes.rst, Bank transients crawling).
.option rshunt=1e12

* gain mode of the run
.param gain=4
.csparam gain={gain}

* row timing
* Rows of 8 reset and 20 signal clocks at 20 MHz are 32 clocks, which leave
* 1 us to settle. The first row starts once the groups' bias lines have
* charged. Row 0 has no signal in any column. In row 1 every column but the
* dark one transfers 25 ns into the gap, and its column falls by about
* 0.25 V, a 1 V step at the output.
.param t0=2012.5n reset_clocks=8 signal_clocks=20
.param trow={(reset_clocks + signal_clocks + 4)*50n}
.param ttransfer={reset_clocks*50n + 25n} tedge=5n
.param drop={0.25/0.85}

* supplies, ramped up, with the pixels on a source of their own
vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})
vdvdd dvdd 0 dc {vdig} pwl(0 0 100n {vdig})
vpixel pixel_supply 0 dc {vdd} pwl(0 0 100n {vdd})

* pixels and mode
vfd fd 0 pwl(0 2.6 {t0+trow+ttransfer} 2.6 {t0+trow+ttransfer+tedge} {2.6-drop})
vfd_dark fd_dark 0 dc 2.6

xfixture fd fd_dark avdd dvdd pixel_supply vref vta vtb
+ col_near vout_near col_dark vout_dark col_far vout_far ph_rst ph_col ph_ta ph_tb sample
+ bank_row_fixture t0={t0} reset_clocks={reset_clocks} signal_clocks={signal_clocks} gain={gain}

* save rows 0 and 1
.tran 20n {t0 + 2*trow + 50n} {t0 - 100n}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vout_near) v(vout_far) v(vout_dark) v(col_near) v(col_far) v(col_dark) v(vref) v(ph_rst) v(sample)
+ v(xfixture.xbank.pix_near) v(xfixture.xbank.pix_far) v(avdd) v(dvdd) vavdd#branch vdvdd#branch
+ v.xfixture.xbank.vnear_avdd#branch v.xfixture.xbank.vfar_avdd#branch v.xfixture.xbank.vdark_avdd#branch
+ v.xfixture.xbank.vbias_avdd#branch v.xfixture.xbank.vg1_avdd#branch
run
wrdata bank_step.dat v(vout_near) v(vout_far) v(vout_dark) v(col_near) v(col_far) v(col_dark) v(vref)
+ v(ph_rst) v(sample) v(xfixture.xbank.pix_near) v(xfixture.xbank.pix_far) v(avdd) v(dvdd)
+ vavdd#branch vdvdd#branch v.xfixture.xbank.vnear_avdd#branch v.xfixture.xbank.vfar_avdd#branch
+ v.xfixture.xbank.vdark_avdd#branch v.xfixture.xbank.vbias_avdd#branch v.xfixture.xbank.vg1_avdd#branch
echo nominal_gain = $&gain
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
