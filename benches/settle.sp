* Settling of a 1 V output step at gains 4 and 8

.include spice/homogain_channel.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/models/source_fixture.sp
.include benches/models/gain_pins.sp

* row timing
* The channel holds in reset with S_COL open for 500 ns of power-up, enough
* for the bias and the reset level, then runs two rows of 24 reset and 40
* signal clocks, the first at gain 4 and the second at gain 8. The gain pins
* change in the idle clock between them. In each row the pixel transfers
* 25 ns into the gap, and its column falls by about 0.25 V at gain 4 and
* 0.125 V at gain 8, a 1 V output step in both. The 2 us signal phase reads
* settling times up to twice the 1 us limit, and its final value lies
* within 50 uV of a 5 us hold's at tt.
.param t0=512.5n reset_clocks=24 signal_clocks=40
.param trow={(reset_clocks + signal_clocks + 4)*50n}
.param ttransfer={reset_clocks*50n + 25n} tedge=5n
.param drop={0.25/0.85} drop8={0.125/0.85}
.param t1={t0 + trow}

* supplies, ramped up
vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})
vdvdd dvdd 0 dc {vdig} pwl(0 0 100n {vdig})

* pixel, reset again in the second row's first reset clock
vfd fd 0 pwl(0 2.6 {t0+ttransfer} 2.6 {t0+ttransfer+tedge} {2.6-drop} {t1+25n} {2.6-drop} {t1+25n+tedge} 2.6
+ {t1+ttransfer} 2.6 {t1+ttransfer+tedge} {2.6-drop8})

xfixture fd avdd dvdd avdd vout col pix vref vta vtb ph_rst ph_col ph_ta ph_tb sample source_fixture
+ t0={t0} reset_clocks={reset_clocks} signal_clocks={signal_clocks} gain=4 next_gain=8 tgain={t1 - 25n}

* save the rows only
.tran 2n {t1 + trow + 50n} {t0}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vout) v(pix) v(ph_rst) v(sample)
run
wrdata settle.dat v(vout) v(pix) v(ph_rst) v(sample)
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
