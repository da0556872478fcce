* Bank held in one phase for the noise testbench

* reset_phase selects the phase (1 closes S_RST).
.param reset_phase=0

* supplies and tester levels
* Every source is DC, because ngspice's transient operating point holds each
* source at its value at time zero. Each comes through a noiseless 3 mohm
* into 100 uF, a bench supply that rises over about 1 us and is a short at
* every frequency of the noise runs, so the transient does not start with
* the row's decoupling charged in one step. The levels then pass the
* tester's 10 ohm, as in tester_level.
vavdd avdd_source 0 dc {vdd}
ravdd avdd_source avdd 3m noisy=0
cavdd avdd 0 100u
vdvdd dvdd_source 0 dc {vdig}
rdvdd dvdd_source dvdd 3m noisy=0
cdvdd dvdd 0 100u
vpixel pixel_source 0 dc {vdd}
rpixel pixel_source pixel_supply 3m noisy=0
cpixel pixel_supply 0 100u
vvref vref_source 0 dc 1.2
rvref vref_source vref_raw 3m noisy=0
cvref vref_raw 0 100u
xrvref vref_raw vref 0 rsil w=5u l=5.86u
vvta vta_source 0 dc 1.5
rvta vta_source vta_raw 3m noisy=0
cvta vta_raw 0 100u
xrvta vta_raw vta 0 rsil w=5u l=5.86u
vvtb vtb_source 0 dc 1.25
rvtb vtb_source vtb_raw 3m noisy=0
cvtb vtb_raw 0 100u
xrvtb vtb_raw vtb 0 rsil w=5u l=5.86u

* pixels held at their reset level
vfd fd 0 dc 2.6 ac 0
vfd_dark fd_dark 0 dc 2.6

* phases
vph_rst ph_rst 0 dc {vdig*reset_phase}
vph_col ph_col 0 dc {vdig}
vph_ta ph_ta 0 dc 0
vph_tb ph_tb 0 dc 0

xbank avdd 0 dvdd vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 fd fd_dark pixel_supply
+ col_near vout_near sn_near col_dark vout_dark sn_dark col_far vout_far sn_far
+ vout_g1 sn_g1 vout_m1 sn_m1 vout_m2 sn_m2 vout_g16 sn_g16 homogain_bank
xgain gain1 gain0 0 gain_pins gain=4

* operating point of the open summing nodes
* The same 1 Gohm noiseless bench resistor as in the channel's noise
* testbench, from VOUT to SN at every column and lumped point.
rdc_near vout_near sn_near 1e9 noisy=0
rdc_dark vout_dark sn_dark 1e9 noisy=0
rdc_far vout_far sn_far 1e9 noisy=0
rdc_g1 vout_g1 sn_g1 1e9 noisy=0
rdc_m1 vout_m1 sn_m1 1e9 noisy=0
rdc_m2 vout_m2 sn_m2 1e9 noisy=0
rdc_g16 vout_g16 sn_g16 1e9 noisy=0

* start-up paths of the summing nodes
* The operating point comes from a transient from zero (see the testbench).
* With S_RST open from the start, nothing would set the charge that each SN
* keeps, so a noiseless bench conductance of 1 mS joins VOUT to SN while a
* pulse on start_gate decays through 1 V (at about 3 us). It is a smooth
* step, because an ideal switch stopped the transient where it opened, and
* at the operating point, with start_gate below 0.35 V, it is below 1e-14 S.
vstart start_source 0 dc 3.3
cstart start_source start_gate 1n
rstart start_gate 0 2.5k
.func start_path(gate) {1m/(1 + exp((1 - gate)/0.025))}
bstart_near vout_near sn_near i=(v(vout_near) - v(sn_near))*start_path(v(start_gate))
bstart_dark vout_dark sn_dark i=(v(vout_dark) - v(sn_dark))*start_path(v(start_gate))
bstart_far vout_far sn_far i=(v(vout_far) - v(sn_far))*start_path(v(start_gate))
bstart_g1 vout_g1 sn_g1 i=(v(vout_g1) - v(sn_g1))*start_path(v(start_gate))
bstart_m1 vout_m1 sn_m1 i=(v(vout_m1) - v(sn_m1))*start_path(v(start_gate))
bstart_m2 vout_m2 sn_m2 i=(v(vout_m2) - v(sn_m2))*start_path(v(start_gate))
bstart_g16 vout_g16 sn_g16 i=(v(vout_g16) - v(sn_g16))*start_path(v(start_gate))
