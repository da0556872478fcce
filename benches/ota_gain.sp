* OTA open-loop gain at three output levels

.include benches/models/references.sp
.include spice/ota.sp
.include spice/bias.sp
.include benches/models/ota_servo.sp

.control
save v(vref) v(inn_low) v(inn_mid) v(inn_high) v(out_low) v(out_mid) v(out_high)
+ v(xlow.xn2) v(xhigh.xp2) v(xmid.xn2) v(xmid.gn2) v(xmid.xp2) v(xmid.gp2)

* find the operating point
op
set opplot = $curplot
let out_low_v = v(out_low)
let out_mid_v = v(out_mid)
let out_high_v = v(out_high)
echo "vout_low = $&out_low_v"
echo "vout_mid = $&out_mid_v"
echo "vout_high = $&out_high_v"

* print the cascode nodes from the cells' ports
* Extraction renames the devices inside the drawn cells, so the deck reads nets only.
let headroom_m4_low = v(out_low) - v(xlow.xn2)
let headroom_m6_high = v(xhigh.xp2) - v(out_high)
let xn2_mid = v(xmid.xn2)
let gn2_mid = v(xmid.gn2)
let xp2_mid = v(xmid.xp2)
let gp2_mid = v(xmid.gp2)
echo "vds_m4_low = $&headroom_m4_low"
echo "vsd_m6_high = $&headroom_m6_high"
echo "xn2_mid = $&xn2_mid"
echo "gn2_mid = $&gn2_mid"
echo "xp2_mid = $&xp2_mid"
echo "gp2_mid = $&gp2_mid"
let miss_low = abs(out_low_v - 1.2)
let miss_mid = abs(out_mid_v - 1.8)
let miss_high = abs(out_high_v - 2.4)

* measure the open-loop gain at 0.1 Hz from the node voltages themselves
ac dec 5 0.1 1e9
let a_low  = v(out_low)  / (v(vref) - v(inn_low))
let a_mid  = v(out_mid)  / (v(vref) - v(inn_mid))
let a_high = v(out_high) / (v(vref) - v(inn_high))
let g_low  = db(a_low[0])
let g_mid  = db(a_mid[0])
let g_high = db(a_high[0])

* An output that the servo cannot bring within 10 mV of its level has no usable gain there,
* so that level reports the smaller of its measured gain and 0 dB.
let miss_low = {$opplot}.miss_low
if miss_low > 0.01
  echo "output misses 1.2 V by $&miss_low V"
  if g_low > 0
    let g_low = 0
  end
end
let miss_mid = {$opplot}.miss_mid
if miss_mid > 0.01
  echo "output misses 1.8 V by $&miss_mid V"
  if g_mid > 0
    let g_mid = 0
  end
end
let miss_high = {$opplot}.miss_high
if miss_high > 0.01
  echo "output misses 2.4 V by $&miss_high V"
  if g_high > 0
    let g_high = 0
  end
end
echo "gain_low_db = $&g_low"
echo "gain_mid_db = $&g_mid"
echo "gain_high_db = $&g_high"

* print the CPU time of this ngspice process
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
