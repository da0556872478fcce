* Settling of a 1 V output step

.include spice/homogain_channel.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include benches/models/sequencer.sp
.include benches/models/row_fixture.sp
.include benches/models/gain_pins.sp

* row timing
* A row of 24 reset and 100 signal clocks is 128 clocks. The first row has no
* signal and brings the channel out of power-up. The second row's pixel
* transfers 25 ns into the gap, and its column falls by about 0.25 V.
.param t0=1012.5n trow=6.4u
.param tfd_reset=5n ttransfer={24*50n + 25n} tedge=5n
.param drop={0.25/0.85}

* supplies, ramped up
vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})
vdvdd dvdd 0 dc {vdig} pwl(0 0 100n {vdig})

* pixel and mode
vfd fd 0 pwl(0 2.6 {t0+trow+ttransfer} 2.6 {t0+trow+ttransfer+tedge} {2.6-drop})
vtest_en test_en 0 dc 0
vtest_step test_step 0 dc 0

xfixture fd test_en test_step avdd dvdd avdd vout col pix vref vta vtb ph_rst ph_col ph_ta ph_tb
+ sample busy row_fixture reset_clocks=24 signal_clocks=100

* save the second row only
.tran 2n {t0 + 2*trow + 50n} {t0 + trow}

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
