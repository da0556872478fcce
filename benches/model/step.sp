* Short step of the channel for the model

.include spice/homogain_channel.sp
.include benches/models/pixel.sp
.include benches/models/next_stage.sp
.include benches/models/references.sp
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include benches/models/gain_pins.sp

* SPICE's usual 1e-12 S from every node to ground. Without it this
* transient stalls at slow and -20 C, where nodes that only off channels
* join are all but floating (doc/design_notes.rst, Bank transients crawling).
.option rshunt=1e12

* timing
* The bench levels rise over the first 100 ns with S_RST closed and S_TA
* holding BP at VTA, as in a test-zero row. S_RST opens at tstart and the
* output settles to the zero row's level. S_TA opens at tstep and S_TB closes
* 50 ns later, which steps the output up by 4 (VTA - VTB), about 1 V, with an
* edge far faster than the loop.
.param tstart=400n tstep=800n tstop=1.4u

* supplies
vavdd avdd 0 {vdd}
vdvdd dvdd 0 {vdig}

* bench levels and pixel
xvref vref 0 reference_level level=1.2
xvta vta 0 reference_level level=1.5
xvtb vtb 0 reference_level level=1.25
vfd fd 0 2.6
xpix fd pix col avdd 0 pixel

* phases through the sequencer's output buffers, 50 ps edges
vph_rst q_ph_rst 0 pwl(0 {vdig} {tstart} {vdig} {tstart+50p} 0)
vph_col q_ph_col 0 0
vph_ta q_ph_ta 0 pwl(0 {vdig} {tstep} {vdig} {tstep+50p} 0)
vph_tb q_ph_tb 0 pwl(0 0 {tstep+50n} 0 {tstep+50n+50p} {vdig})
xbrst ph_rst q_ph_rst dvdd 0 sg13g2_buf_2
xbcol ph_col q_ph_col dvdd 0 sg13g2_buf_2
xbta ph_ta q_ph_ta dvdd 0 sg13g2_buf_2
xbtb ph_tb q_ph_tb dvdd 0 sg13g2_buf_2

* channel and next stage
xdut avdd 0 dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout homogain_channel
xgain gain1 gain0 0 gain_pins gain=4
xnext vout 0 next_stage

.tran 0.5n {tstop}

.control
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(vout) v(vref) v(vta) v(vtb) v(ph_rst) v(ph_ta) v(ph_tb)
run
wrdata step.dat v(vout) v(vref) v(vta) v(vtb) v(ph_rst) v(ph_ta) v(ph_tb)
shell python3 $ROOT/homogain/cpu_time.py
.endc
.end
