* Untrimmed offset of one row with no signal

.include spice/homogain_channel.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include benches/models/sequencer.sp
.include benches/models/row_fixture.sp
.include benches/models/gain_pins.sp

* One row after power-up, with the pixel held at its reset level.
.param t0=1012.5n trow=2.6u

* supplies, ramped up
vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})
vdvdd dvdd 0 dc {vdig} pwl(0 0 100n {vdig})

* pixel and mode
vfd fd 0 dc 2.6
vtest_en test_en 0 dc 0
vtest_step test_step 0 dc 0

xfixture fd test_en test_step avdd dvdd avdd vout col pix vref vta vtb ph_rst ph_col ph_ta ph_tb
+ sample busy row_fixture reset_clocks=24 signal_clocks=24

.tran 5n {t0 + trow} {t0}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vout) v(col) v(vref) v(ph_rst) v(sample)
run
wrdata offset.dat v(vout) v(col) v(vref) v(ph_rst) v(sample)
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
