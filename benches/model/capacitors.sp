* Capacitors of the CDS stage at its operating point

.include spice/homogain_core.sp
.include benches/models/references.sp
.include benches/models/gain_pins.sp

* supplies and bench levels
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdig}
xvref vref 0 reference_level level=1.2
xvta vta 0 reference_level level=1.5
xvtb vtb 0 reference_level level=1.25

* amplify phase, S_COL closed
vph_rst ph_rst 0 0
vph_col ph_col 0 {vdig}
vph_ta ph_ta 0 0
vph_tb ph_tb 0 0

* hold the column, the summing node and the output at their levels
* The OTA's output is tied to the held VOUT, so its input sits at its own
* operating point and its gate capacitance counts in Cp.
vcol col 0 dc 1.9 ac 1
vsn sn 0 dc 1.2 ac 0
vvout vout 0 dc 1.8 ac 0
xchannel avdd 0 dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout sn vref vout homogain_core
xgain gain1 gain0 0 gain_pins gain=4

.control
save i(vsn)
let f = 100e3

* drive the column, then the output, then the summing node
ac lin 1 100k 100k
let cs_f = abs(i(vsn)) / (2 * pi * f)
echo "cs_f = $&cs_f"
alter vcol acmag=0
alter vvout acmag=1
ac lin 1 100k 100k
let cf_f = abs(i(vsn)) / (2 * pi * f)
echo "cf_f = $&cf_f"
alter vvout acmag=0
alter vsn acmag=1
ac lin 1 100k 100k
let csn_f = abs(i(vsn)) / (2 * pi * f)
echo "csn_f = $&csn_f"
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
