* Offset after CDS of one bank column

.include spice/homogain_column.sp
.include spice/bank_bias.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include benches/models/gain_pins.sp

* gain mode of the run
.param gain=4
.csparam gain={gain}

* timing
* The supplies start at their level, but the bench levels rise over their
* first 100 ns, and the column line takes about 500 ns to recover from the
* summing node's swing, so S_RST opens at 600 ns. A signal phase of 400 ns
* leaves the offset within 0.1 uV of its final value.
.param topen=600n tstop=1u

* supplies
vavdd avdd 0 dc {vdd}
vdvdd dvdd 0 dc {vdig}

* bench levels
xvref vref 0 reference_level level=1.2
xvta vta 0 reference_level level=1.5
xvtb vtb 0 reference_level level=1.25

* pixel held at its reset level
vfd fd 0 dc 2.6
xpix fd pix col avdd 0 pixel

* S_COL closed, test switches open
vph_col ph_col 0 dc {vdig}
vph_ta ph_ta 0 dc 0
vph_tb ph_tb 0 dc 0

* open S_RST with a 1 ns edge through 50 ohm
vph_rst rst_drive 0 pwl(0 {vdig} {topen} {vdig} {topen+1n} 0)
xrrst rst_drive ph_rst 0 rsil w=1u l=5.86u

* bank bias with one group on its first line
* The other 15 lines end in one diode of the group's size, so the core and
* its cascodes carry the whole bank's load.
xbank avdd 0 line1 other other other other other other other other other other other other other
+ other other bank_bias
xgroup avdd 0 vref line1 vbn vbp vcn vcp vrn vrp group_bias
xother_groups other other 0 0 sg13_hv_nmos w=22u l=2u ng=2 m=15

* column and next stage
xcolumn avdd 0 dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout sn vbn vbp vcn vcp vrn vrp
+ homogain_column
xgain gain1 gain0 0 gain_pins gain={gain}
xnext vout 0 next_stage

.tran 1n {tstop}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vout) v(col) v(vref) v(ph_rst)
run
wrdata column_offset.dat v(vout) v(col) v(vref) v(ph_rst)
echo nominal_gain = $&gain
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
