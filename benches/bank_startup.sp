* Start-up of the bank after a supply ramp

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include spice/homogain_bank.sp
.include benches/models/lumped_columns.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include benches/models/gain_pins.sp

.param tramp=100n
.csparam tramp={tramp}

* supplies, levels and phases, ramped from zero together
* S_RST and S_COL are closed from the logic rail, as the sequencer holds
* them in reset.
vavdd avdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vdvdd dvdd 0 dc {vdig} pwl(0 0 {tramp} {vdig})
vpixel pixel_supply 0 dc {vdd} pwl(0 0 {tramp} {vdd})
xvref vref 0 tester_level level=1.2 tramp={tramp}
xvta vta 0 tester_level level=1.5 tramp={tramp}
xvtb vtb 0 tester_level level=1.25 tramp={tramp}
vph_rst ph_rst 0 dc {vdig} pwl(0 0 {tramp} {vdig})
vph_col ph_col 0 dc {vdig} pwl(0 0 {tramp} {vdig})
vph_ta ph_ta 0 dc 0
vph_tb ph_tb 0 dc 0
vfd fd 0 dc 2.6
vfd_dark fd_dark 0 dc 2.6

xbank avdd 0 dvdd vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 fd fd_dark pixel_supply
+ col_near vout_near sn_near col_dark vout_dark sn_dark col_far vout_far sn_far
+ vout_g1 sn_g1 vout_m1 sn_m1 vout_m2 sn_m2 vout_g16 sn_g16 homogain_bank
xgain gain1 gain0 0 gain_pins gain=4

* ramp length as a node, for the control block
vramp_length ramp_length 0 dc {tramp}

* Steps of at most 1 % of the run at the fast ramp, and of at most 10 ns at
* the slow one, as in the channel's start-up testbench. On the slow ramp the
* phase drivers' latches flip together when DVDD reaches about 0.55 V, and
* with longer steps ngspice stops there with a time step too small.
.tran {tramp > 10u ? 10n : (tramp + 25u)/100} {tramp + 25u}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v.xbank.vfar_avdd#branch v.xbank.vnear_avdd#branch v(vout_far) v(ramp_length)
* On the fast ramp, SPICE's usual 1e-12 S from every node to ground. Without
* it the fast ramp crawls at slow and -20 C, where nodes that only off
* channels join are all but floating (doc/design_notes.rst, Bank transients
* crawling). On the slow ramp it stops the run with a time step too small
* where the phase drivers' latches flip, so that ramp runs without it.
* The fast ramp also solves with KLU, which took 115 CPU s at tt against
* about 260 with Sparse 1.3, while on the slow ramp's 12,500 steps it took
* 414 against about 360.
if tramp < 10e-6
  option rshunt=1e12
  option klu
end
run
wrdata bank_startup.dat v.xbank.vfar_avdd#branch v.xbank.vnear_avdd#branch v(vout_far)
let t_ramp_end = v(ramp_length)[0]
echo "t_ramp_end = $&t_ramp_end"
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
