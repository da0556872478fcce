* OTA saturation margins at three output levels

.include benches/models/references.sp
.include spice/ota.sp
.include benches/models/ota_servo.sp

.control
save v(vref) v(inn_low) v(inn_mid) v(inn_high) v(out_low) v(out_mid) v(out_high)

* find the operating point and print |Vds| - Vdsat of each main-branch device
op
set opplot = $curplot
foreach level low mid high
  foreach dev m0 m1 m2 m3 m4
    let margin = abs(@n.x{$level}.xbranch.x{$dev}.nsg13_hv_nmos[vds]) - @n.x{$level}.xbranch.x{$dev}.nsg13_hv_nmos[vdss]
    echo "sat_{$dev}_{$level} = $&margin"
  end
  foreach dev m5 m6 m7 m8
    let margin = abs(@n.x{$level}.xbranch.x{$dev}.nsg13_hv_pmos[vds]) - abs(@n.x{$level}.xbranch.x{$dev}.nsg13_hv_pmos[vdss])
    echo "sat_{$dev}_{$level} = $&margin"
  end
end
let gm1 = 1e6 * @n.xmid.xbranch.xm1.nsg13_hv_nmos[gm]
echo "gm1_us = $&gm1"
let vsg7 = abs(@n.xmid.xbranch.xm7.nsg13_hv_pmos[vgs])
echo "vsg_m7 = $&vsg7"

* print the CPU time of this ngspice process
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
