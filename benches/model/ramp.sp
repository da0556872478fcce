* Nine-level ramp of the channel for the model

.include spice/homogain_channel.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/models/source_fixture.sp
.include benches/models/gain_pins.sp

* row timing
* The first reset phase starts on the clock edge at 1012.5 ns, after the
* power-up, and the rows follow back to back. The pixel resets 5 ns into each
* row and transfers 25 ns into the first gap clock. Rows of 12 reset and 16
* signal clocks leave every output settled to well inside 0.1 % at the
* sample edge, and the model sees the same pins.
.param t0=1012.5n reset_clocks=12 signal_clocks=16
.param trow={(reset_clocks + signal_clocks + 4)*50n}
.param tfd_reset=5n ttransfer={reset_clocks*50n + 25n} tedge=5n

* column falls of the rows, set at the floating diffusion
* The source follower's gain is about 0.85, so the nine levels give column
* falls of about 5 mV to 295 mV and outputs of about 1.22 to 2.38 V.
.param sf_gain=0.85
.param d1={0.005/sf_gain} d2={0.04125/sf_gain} d3={0.0775/sf_gain}
.param d4={0.11375/sf_gain} d5={0.15/sf_gain} d6={0.18625/sf_gain}
.param d7={0.2225/sf_gain} d8={0.25875/sf_gain} d9={0.295/sf_gain}

* supplies, ramped up
vavdd avdd 0 dc {vdd} pwl(0 0 100n {vdd})
vdvdd dvdd 0 dc {vdig} pwl(0 0 100n {vdig})

* pixel
vfd fd 0 pwl(0 2.6
+ {t0+0*trow+ttransfer} 2.6 {t0+0*trow+ttransfer+tedge} {2.6-d1}
+ {t0+1*trow+tfd_reset} {2.6-d1} {t0+1*trow+tfd_reset+tedge} 2.6
+ {t0+1*trow+ttransfer} 2.6 {t0+1*trow+ttransfer+tedge} {2.6-d2}
+ {t0+2*trow+tfd_reset} {2.6-d2} {t0+2*trow+tfd_reset+tedge} 2.6
+ {t0+2*trow+ttransfer} 2.6 {t0+2*trow+ttransfer+tedge} {2.6-d3}
+ {t0+3*trow+tfd_reset} {2.6-d3} {t0+3*trow+tfd_reset+tedge} 2.6
+ {t0+3*trow+ttransfer} 2.6 {t0+3*trow+ttransfer+tedge} {2.6-d4}
+ {t0+4*trow+tfd_reset} {2.6-d4} {t0+4*trow+tfd_reset+tedge} 2.6
+ {t0+4*trow+ttransfer} 2.6 {t0+4*trow+ttransfer+tedge} {2.6-d5}
+ {t0+5*trow+tfd_reset} {2.6-d5} {t0+5*trow+tfd_reset+tedge} 2.6
+ {t0+5*trow+ttransfer} 2.6 {t0+5*trow+ttransfer+tedge} {2.6-d6}
+ {t0+6*trow+tfd_reset} {2.6-d6} {t0+6*trow+tfd_reset+tedge} 2.6
+ {t0+6*trow+ttransfer} 2.6 {t0+6*trow+ttransfer+tedge} {2.6-d7}
+ {t0+7*trow+tfd_reset} {2.6-d7} {t0+7*trow+tfd_reset+tedge} 2.6
+ {t0+7*trow+ttransfer} 2.6 {t0+7*trow+ttransfer+tedge} {2.6-d8}
+ {t0+8*trow+tfd_reset} {2.6-d8} {t0+8*trow+tfd_reset+tedge} 2.6
+ {t0+8*trow+ttransfer} 2.6 {t0+8*trow+ttransfer+tedge} {2.6-d9})

xfixture fd avdd dvdd avdd vout col pix vref vta vtb ph_rst ph_col ph_ta ph_tb sample source_fixture
+ t0={t0} reset_clocks={reset_clocks} signal_clocks={signal_clocks}

* End inside the idle clock of the last row, before the next row's reset.
.tran 5n {t0 + 9*trow - 25n}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
* The model bench replays the pins and levels of this run into the model.
save v(vout) v(col) v(ph_rst) v(sample) v(ph_col) v(ph_ta) v(ph_tb) v(vref) v(vta) v(vtb)
+ v(xfixture.gain1) v(xfixture.gain0)
run
let gain1 = v(xfixture.gain1)
let gain0 = v(xfixture.gain0)
wrdata ramp.dat v(vout) v(col) v(ph_rst) v(sample) v(ph_col) v(ph_ta) v(ph_tb) v(vref) v(vta) v(vtb)
+ gain1 gain0
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
