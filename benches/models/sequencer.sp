* Bench model of the co-simulated sequencer

* The row lengths (reset_clocks, signal_clocks, 1 to 255 clocks) and the gain
* (1, 2, 4 or 8) are instance parameters, and the mode comes in on the pins
* test_en and test_step, so a bench can change it between rows. The sequencer
* drives the channel's gain pins gain1 and gain0 from its own registers. The
* 20 MHz bench clock, rising at 12.5 ns and every 50 ns after, reaches the
* logic's bridge straight from its source: through a kit input buffer, whose
* fast internal edges the solver resolved at every clock edge, it took about
* 60 of the 68 time steps of each clock period in the ramp. The deck must
* define vdig, and $ROOT must name the project root (signoff replaces it).
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.subckt sequencer rst_n start test_en test_step ph_rst ph_col ph_ta ph_tb sample busy gain1 gain0
+ dvdd dvss reset_clocks=24 signal_clocks=24 gain=4

* Input cells, so the bench sources see a real gate and threshold
xbrst rst_buf rst_n dvdd dvss sg13g2_buf_1
xbstart start_buf start dvdd dvss sg13g2_buf_1
xbten ten_buf test_en dvdd dvss sg13g2_buf_1
xbtstep tstep_buf test_step dvdd dvss sg13g2_buf_1

* Set the length bits from the parameters, MSB first
vr7 r7 dvss {floor(reset_clocks/128) - 2*floor(reset_clocks/256)}
vr6 r6 dvss {floor(reset_clocks/64) - 2*floor(reset_clocks/128)}
vr5 r5 dvss {floor(reset_clocks/32) - 2*floor(reset_clocks/64)}
vr4 r4 dvss {floor(reset_clocks/16) - 2*floor(reset_clocks/32)}
vr3 r3 dvss {floor(reset_clocks/8) - 2*floor(reset_clocks/16)}
vr2 r2 dvss {floor(reset_clocks/4) - 2*floor(reset_clocks/8)}
vr1 r1 dvss {floor(reset_clocks/2) - 2*floor(reset_clocks/4)}
vr0 r0 dvss {reset_clocks - 2*floor(reset_clocks/2)}
vs7 s7 dvss {floor(signal_clocks/128) - 2*floor(signal_clocks/256)}
vs6 s6 dvss {floor(signal_clocks/64) - 2*floor(signal_clocks/128)}
vs5 s5 dvss {floor(signal_clocks/32) - 2*floor(signal_clocks/64)}
vs4 s4 dvss {floor(signal_clocks/16) - 2*floor(signal_clocks/32)}
vs3 s3 dvss {floor(signal_clocks/8) - 2*floor(signal_clocks/16)}
vs2 s2 dvss {floor(signal_clocks/4) - 2*floor(signal_clocks/8)}
vs1 s1 dvss {floor(signal_clocks/2) - 2*floor(signal_clocks/4)}
vs0 s0 dvss {signal_clocks - 2*floor(signal_clocks/2)}

* Set the gain bits, code gain1 gain0 = 00, 01, 10, 11 for 1, 2, 4, 8
* Any other gain divides the bits by zero, so ngspice stops on the deck
* instead of running some other mode.
.param code={gain == 8 ? 3 : gain == 4 ? 2 : gain == 2 ? 1 : gain == 1 ? 0 : -1}
.param known={code >= 0 ? 1 : 0}
vg1 g1 dvss {floor(code/2)/known}
vg0 g0 dvss {(code - 2*floor(code/2))/known}

* Bench clock with 1 ns edges
* A digital oscillator in its place stopped the transient on a timestep too
* small at the sequencer's first output edge.
vclk clk dvss pulse(0 {vdig} 12.5n 1n 1n 24n 50n)
* Bridge into the logic
ain [%vd(clk dvss) %vd(rst_buf dvss) %vd(start_buf dvss) %vd(ten_buf dvss) %vd(tstep_buf dvss)]
+ [d_clk d_rst_n d_start d_test_en d_test_step] logic_in
.model logic_in adc_bridge(in_low={vdig/2} in_high={vdig/2} rise_delay=1p fall_delay=1p)
alength [%vd(r7 dvss) %vd(r6 dvss) %vd(r5 dvss) %vd(r4 dvss) %vd(r3 dvss) %vd(r2 dvss) %vd(r1 dvss)
+ %vd(r0 dvss) %vd(s7 dvss) %vd(s6 dvss) %vd(s5 dvss) %vd(s4 dvss) %vd(s3 dvss) %vd(s2 dvss)
+ %vd(s1 dvss) %vd(s0 dvss)]
+ [d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0 d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0] length_in
again [%vd(g1 dvss) %vd(g0 dvss)] [d_g1 d_g0] length_in
.model length_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)

* Sequencer RTL in Icarus
* The first node of each vector is its MSB, in the order of the shim's concatenations.
* The delay stands for the flip-flops' clock-to-output, about 0.2 ns.
alogic [d_clk d_rst_n d_start d_test_en d_test_step d_r7 d_r6 d_r5 d_r4 d_r3 d_r2 d_r1 d_r0
+ d_s7 d_s6 d_s5 d_s4 d_s3 d_s2 d_s1 d_s0 d_g1 d_g0]
+ [d_ph_rst d_ph_col d_ph_ta d_ph_tb d_sample d_busy d_gain1 d_gain0] rtl
.model rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cds_sequencer_cosim.vvp"]
+ delay=200p

* Bridge out, then drive each output through a kit buffer on DVDD
aout [d_ph_rst d_ph_col d_ph_ta d_ph_tb d_sample d_busy d_gain1 d_gain0]
+ [q_ph_rst q_ph_col q_ph_ta q_ph_tb q_sample q_busy q_gain1 q_gain0] logic_out
.model logic_out dac_bridge(out_low=0 out_high={vdig} t_rise=50p t_fall=50p)
xbphrst ph_rst q_ph_rst dvdd dvss sg13g2_buf_2
xbphcol ph_col q_ph_col dvdd dvss sg13g2_buf_2
xbphta ph_ta q_ph_ta dvdd dvss sg13g2_buf_2
xbphtb ph_tb q_ph_tb dvdd dvss sg13g2_buf_2
xbsample sample q_sample dvdd dvss sg13g2_buf_2
xbbusy busy q_busy dvdd dvss sg13g2_buf_2
xbgain1 gain1 q_gain1 dvdd dvss sg13g2_buf_2
xbgain0 gain0 q_gain0 dvdd dvss sg13g2_buf_2

.ends sequencer
