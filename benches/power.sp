* Power over one row

.include spice/homogain_channel.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include benches/models/sequencer.sp
.include benches/models/row_fixture.sp

* Row 0 brings the channel out of power-up, row 1 carries a mid-range signal
* and is averaged (from t0 + trow to t0 + 2 trow, written out in the control
* block below).
.param t0=1012.5n trow=2.6u
.param ttransfer={24*50n + 25n} tedge=5n
.param drop={0.15/0.85}

* supplies, ramped up, with the bench pixel on a source of its own
vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})
vdvdd dvdd 0 dc {vdig} pwl(0 0 100n {vdig})
vpixel pixel_supply 0 dc {vdd} pwl(0 0 100n {vdd})

* pixel and mode
vfd fd 0 pwl(0 2.6 {t0+trow+ttransfer} 2.6 {t0+trow+ttransfer+tedge} {2.6-drop})
vtest_en test_en 0 dc 0
vtest_step test_step 0 dc 0

xfixture fd test_en test_step avdd dvdd pixel_supply vout col pix vref vta vtb ph_rst ph_col ph_ta ph_tb
+ sample busy row_fixture reset_clocks=24 signal_clocks=24

.tran 5n {t0 + 2*trow}

.control
save i(vavdd) i(vdvdd) v(avdd) v(dvdd)
run

* average both supplies over row 1
let supply_power = -(i(vavdd)*v(avdd) + i(vdvdd)*v(dvdd))
meas tran power_w avg supply_power from=3.6125u to=6.2125u
let power_uw = power_w*1e6
echo "power_uw = $&power_uw"
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
