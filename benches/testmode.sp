* Test-mode gain against normal gain

.include spice/homogain_channel.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include benches/models/sequencer.sp
.include benches/models/row_fixture.sp

* gain mode of the run
.param gain=4
.csparam gain={gain}

* test levels and column falls of the mode
* Each mode takes its own test levels, which step the output 1 V (0.5 V at
* gain 1), and the normal rows step it by a fifth of that and by all of it.
* The gain-4 levels would drive the output 2 V at gain 8.
.param vta_level={gain == 8 ? 1.4 : gain == 4 ? 1.5 : 1.6}
.param span={gain == 8 ? 0.125 : gain == 4 ? 0.25 : 0.5}
.param vtb_level={vta_level - span}

* rows
* Row 0 has no signal and brings the channel out of power-up. Rows 1 and 2
* are normal with column falls of a fifth of the span and the span (50 mV
* and 250 mV at gain 4), row 3 is the test zero and row 4 the test step. The
* mode pins change 1 us before the row that takes them.
.param t0=1012.5n trow=2.6u
.param tfd_reset=5n ttransfer={24*50n + 25n} tedge=5n
.param da={0.2*span/0.85} db={span/0.85}

* supplies, ramped up
vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})
vdvdd dvdd 0 dc {vdig} pwl(0 0 100n {vdig})

* pixel and mode
vfd fd 0 pwl(0 2.6
+ {t0+1*trow+ttransfer} 2.6 {t0+1*trow+ttransfer+tedge} {2.6-da}
+ {t0+2*trow+tfd_reset} {2.6-da} {t0+2*trow+tfd_reset+tedge} 2.6
+ {t0+2*trow+ttransfer} 2.6 {t0+2*trow+ttransfer+tedge} {2.6-db}
+ {t0+3*trow+tfd_reset} {2.6-db} {t0+3*trow+tfd_reset+tedge} 2.6)
vtest_en test_en_raw 0 pwl(0 0 {t0+3*trow-1u} 0 {t0+3*trow-1u+1n} {vdig})
vtest_step test_step_raw 0 pwl(0 0 {t0+4*trow-1u} 0 {t0+4*trow-1u+1n} {vdig})
xrtest_en test_en_raw test_en 0 rsil w=1u l=5.86u
xrtest_step test_step_raw test_step 0 rsil w=1u l=5.86u

xfixture fd test_en test_step avdd dvdd avdd vout col pix vref vta vtb ph_rst ph_col ph_ta ph_tb
+ sample busy row_fixture reset_clocks=24 signal_clocks=24 gain={gain} vta_level={vta_level}
+ vtb_level={vtb_level}

* save rows 1 to 4
.tran 5n {t0 + 5*trow + 50n} {t0 + trow}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vout) v(col) v(ph_rst) v(sample) v(vta) v(vtb) v(vref)
run
wrdata testmode.dat v(vout) v(col) v(ph_rst) v(sample)

* injected levels as the pins see them
meas tran vta_v avg v(vta)
meas tran vtb_v avg v(vtb)
meas tran vref_v avg v(vref)
echo nominal_gain = $&gain
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
