* Phase driver and switches

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/models/references.sp
.include benches/models/gain_pins.sp

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdig}

* phase from the sequencer's output buffer
* The DC value closes S_COL for the on-resistance sweep. The transient opens
* it, closes it at 10 ns and opens it again at 40 ns, with 1 ns edges.
vphase raw 0 dc {vdig} pwl(0 0 10n 0 11n {vdig} 40n {vdig} 41n 0)
xbuffer ph_col raw dvdd 0 sg13g2_buf_2
xdrv_col ph_col s_col s_col_b dvdd avdd 0 phase_driver
xws_col s_col 0 cparasitic c=4f
xws_col_b s_col_b 0 cparasitic c=4f

* S_RST and S_TA closed, S_TB open, from static drivers
xdrv_rst dvdd s_rst s_rst_b dvdd avdd 0 phase_driver
xdrv_ta dvdd s_ta s_ta_b dvdd avdd 0 phase_driver
xdrv_tb 0 s_tb s_tb_b dvdd avdd 0 phase_driver

* stage with its terminals held
* VTA sits 50 mV above COL, so a current runs through S_TA and S_COL in
* series over BP. SN and VOUT sit 50 mV apart across S_RST.
vcol col 0 dc 1.4
vta vta col dc 0.05
xvtb vtb 0 reference_level level=1.25
xvref vref 0 reference_level level=1.2
vsn sn 0 dc 1.25
vvout vout 0 dc 1.2
xcds col vta vtb sn vout vref s_rst s_rst_b s_col s_col_b s_ta s_ta_b s_tb s_tb_b gain1 gain0 dvdd avdd 0
+ cds_stage
xgain gain1 gain0 0 gain_pins gain=4

.control
set numdgt=7
save v(col) v(vta) v(xcds.bp) i(vta) i(vvout) v(ph_col) v(s_col) v(s_col_b) v(avdd) v(dvdd)

* on-resistance over the column range
dc vcol 1.1 1.7 0.05
let r_col = (v(xcds.bp) - v(col)) / (-i(vta))
let r_ta = (v(vta) - v(xcds.bp)) / (-i(vta))
let r_col_max = vecmax(r_col)
let r_ta_max = vecmax(r_ta)
echo "r_col_max_ohm = $&r_col_max"
echo "r_ta_max_ohm = $&r_ta_max"

* S_RST at VREF
op
let r_rst = 0.05 / i(vvout)
echo "r_rst_ohm = $&r_rst"

* driver edges into the S_COL gates
tran 5p 60n
let avdd_value = v(avdd)[0]
let half_avdd = avdd_value/2
let half_vdig = v(dvdd)[0]/2
meas tran t_in_rise when v(ph_col)=$&half_vdig rise=1
meas tran t_out_rise when v(s_col)=$&half_avdd rise=1
meas tran t_outb_fall when v(s_col_b)=$&half_avdd fall=1
meas tran t_in_fall when v(ph_col)=$&half_vdig fall=1
meas tran t_out_fall when v(s_col)=$&half_avdd fall=1
meas tran t_outb_rise when v(s_col_b)=$&half_avdd rise=1
meas tran out_high find v(s_col) at=35n
meas tran outb_low find v(s_col_b) at=35n
meas tran out_low find v(s_col) at=58n
meas tran outb_high find v(s_col_b) at=58n

* A measure that finds no edge leaves no vector, so the lines below fail and void the run.
let delay_on = 1e9 * max(t_out_rise - t_in_rise, t_outb_fall - t_in_rise)
let delay_off = 1e9 * max(t_out_fall - t_in_fall, t_outb_rise - t_in_fall)
let skew = 1e12 * max(abs(t_out_rise - t_outb_fall), abs(t_out_fall - t_outb_rise))
let swing_miss = max(max(avdd_value - out_high, outb_low), max(out_low, avdd_value - outb_high))
echo "delay_on_ns = $&delay_on"
echo "delay_off_ns = $&delay_off"
echo "skew_ps = $&skew"
echo "swing_miss_v = $&swing_miss"

shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
