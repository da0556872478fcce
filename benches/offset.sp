* Untrimmed offset of one row with no signal

.include spice/homogain_channel.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/models/source_fixture.sp
.include benches/models/gain_pins.sp

* gain mode of the run
.param gain=4
.csparam gain={gain}

* One row after power-up, with the pixel held at its reset level.
.param t0=1012.5n trow=2.6u

* supplies, ramped up
vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})
vdvdd dvdd 0 dc {vdig} pwl(0 0 100n {vdig})

* pixel
vfd fd 0 dc 2.6

xfixture fd avdd dvdd avdd vout col pix vref vta vtb ph_rst ph_col ph_ta ph_tb sample source_fixture
+ t0={t0} reset_clocks=24 signal_clocks=24 gain={gain}

.tran 5n {t0 + trow} {t0}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vout) v(col) v(vref) v(ph_rst) v(sample)
run
wrdata offset.dat v(vout) v(col) v(vref) v(ph_rst) v(sample)
echo nominal_gain = $&gain
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
