* Nine-level ramp through the whole channel

.include spice/homogain_channel.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include benches/models/sequencer.sp
.include benches/models/row_fixture.sp

* row timing
* The first reset phase starts on the clock edge at 1012.5 ns and every row is
* 52 clocks. The pixel resets 5 ns into each row and transfers 25 ns into the
* first gap clock.
.param t0=1012.5n trow=2.6u
.param tfd_reset=5n ttransfer={24*50n + 25n} tedge=5n

* column falls of the rows, set at the floating diffusion
* The source follower's gain is about 0.85, so the nine levels give column
* falls of about 5 mV to 295 mV and outputs of about 1.22 to 2.38 V. Row 0
* overloads the channel with a fall of about 1 V.
.param sf_gain=0.85
.param d0={1.0/sf_gain}
.param d1={0.005/sf_gain} d2={0.04125/sf_gain} d3={0.0775/sf_gain}
.param d4={0.11375/sf_gain} d5={0.15/sf_gain} d6={0.18625/sf_gain}
.param d7={0.2225/sf_gain} d8={0.25875/sf_gain} d9={0.295/sf_gain}

* supplies, ramped up
vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})
vdvdd dvdd 0 dc {vdig} pwl(0 0 100n {vdig})

* mode
vtest_en test_en 0 dc 0
vtest_step test_step 0 dc 0

* pixel
vfd fd 0 pwl(0 2.6
+ {t0+0*trow+ttransfer} 2.6 {t0+0*trow+ttransfer+tedge} {2.6-d0}
+ {t0+1*trow+tfd_reset} {2.6-d0} {t0+1*trow+tfd_reset+tedge} 2.6
+ {t0+1*trow+ttransfer} 2.6 {t0+1*trow+ttransfer+tedge} {2.6-d1}
+ {t0+2*trow+tfd_reset} {2.6-d1} {t0+2*trow+tfd_reset+tedge} 2.6
+ {t0+2*trow+ttransfer} 2.6 {t0+2*trow+ttransfer+tedge} {2.6-d2}
+ {t0+3*trow+tfd_reset} {2.6-d2} {t0+3*trow+tfd_reset+tedge} 2.6
+ {t0+3*trow+ttransfer} 2.6 {t0+3*trow+ttransfer+tedge} {2.6-d3}
+ {t0+4*trow+tfd_reset} {2.6-d3} {t0+4*trow+tfd_reset+tedge} 2.6
+ {t0+4*trow+ttransfer} 2.6 {t0+4*trow+ttransfer+tedge} {2.6-d4}
+ {t0+5*trow+tfd_reset} {2.6-d4} {t0+5*trow+tfd_reset+tedge} 2.6
+ {t0+5*trow+ttransfer} 2.6 {t0+5*trow+ttransfer+tedge} {2.6-d5}
+ {t0+6*trow+tfd_reset} {2.6-d5} {t0+6*trow+tfd_reset+tedge} 2.6
+ {t0+6*trow+ttransfer} 2.6 {t0+6*trow+ttransfer+tedge} {2.6-d6}
+ {t0+7*trow+tfd_reset} {2.6-d6} {t0+7*trow+tfd_reset+tedge} 2.6
+ {t0+7*trow+ttransfer} 2.6 {t0+7*trow+ttransfer+tedge} {2.6-d7}
+ {t0+8*trow+tfd_reset} {2.6-d7} {t0+8*trow+tfd_reset+tedge} 2.6
+ {t0+8*trow+ttransfer} 2.6 {t0+8*trow+ttransfer+tedge} {2.6-d8}
+ {t0+9*trow+tfd_reset} {2.6-d8} {t0+9*trow+tfd_reset+tedge} 2.6
+ {t0+9*trow+ttransfer} 2.6 {t0+9*trow+ttransfer+tedge} {2.6-d9})

xfixture fd test_en test_step avdd dvdd avdd vout col pix vref vta vtb ph_rst ph_col ph_ta ph_tb
+ sample busy row_fixture reset_clocks=24 signal_clocks=24

.tran 5n {t0 + 10*trow + 50n}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* The model bench replays the pins and levels of this run into the model.
save v(vout) v(col) v(ph_rst) v(sample) v(ph_col) v(ph_ta) v(ph_tb) v(vref) v(vta) v(vtb)
run
wrdata ramp.dat v(vout) v(col) v(ph_rst) v(sample) v(ph_col) v(ph_ta) v(ph_tb) v(vref) v(vta) v(vtb)
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
