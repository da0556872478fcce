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

* gain mode, stepped by the control section
.param gain=4

* hold the column, the summing node and the output at their levels
* The OTA's output is tied to the held VOUT, so its input sits at its own
* operating point and its gate capacitance counts in Cp.
vcol col 0 dc 1.9 ac 0
vsn sn 0 dc 1.2 ac 0
vvout vout 0 dc 1.8 ac 0
xchannel avdd 0 dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout sn vref vout homogain_core
xgain gain1 gain0 0 gain_pins gain={gain}

.control
save i(vsn) i(vcol)
let f = 100e3

* Rebuild the circuit for each mode, because the gain pins set the array's
* switches only through the operating point, and set every drive again.
foreach mode 1 2 4 8
  alterparam gain = $mode
  reset

  * drive the output for the selected Cf
  alter vcol acmag=0
  alter vsn acmag=0
  alter vvout acmag=1
  ac lin 1 100k 100k
  let cf_f = abs(i(vsn)) / (2 * pi * f)
  echo "cf_g{$mode}_f = $&cf_f"

  * Drive the summing node for its total. The column's current gives Cs,
  * because BP follows the held column through S_COL.
  alter vvout acmag=0
  alter vsn acmag=1
  ac lin 1 100k 100k
  let csn_f = abs(i(vsn)) / (2 * pi * f)
  echo "csn_g{$mode}_f = $&csn_f"
  if $mode = 4
    let cs_f = abs(i(vcol)) / (2 * pi * f)
    echo "cs_f = $&cs_f"
  end
end
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
