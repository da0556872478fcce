* Channel in its bench, run by the sequencer

* The bench drives the pixel's floating diffusion fd and the mode pins, and
* supplies avdd, dvdd and the pixel's own supply pixel_supply, all ramped up
* over the first 100 ns. The co-simulated sequencer's clock rises at 12.5 ns
* + k 50 ns and rst_n rises at 1 us, so with start held high the first
* reset phase begins on the edge at 1012.5 ns and rows follow back to back.
* The sequencer holds S_RST closed while in reset, so the channel settles
* to its reset level during power-up. Its registers drive the channel's gain
* pins, at gain 4 from reset and at the fixture's gain from the first row.
.subckt row_fixture fd test_en test_step avdd dvdd pixel_supply vout col pix vref vta vtb ph_rst ph_col
+ ph_ta ph_tb sample busy reset_clocks=24 signal_clocks=24 gain=4 vta_level=1.5 vtb_level=1.25

* bench levels and control
xvref vref 0 reference_level level=1.2
xvta vta 0 reference_level level={vta_level}
xvtb vtb 0 reference_level level={vtb_level}
* Release reset a clock earlier at a gain other than 4, because the first
* row then spends a clock changing the gain before its reset phase, and the
* benches' pixels expect that phase at 1012.5 ns.
xrst rst_n 0 bench_step vhigh={vdig} tstep={gain == 4 ? 1u : 950n}
xstart start 0 bench_step vhigh={vdig} tstep=50n

* pixel, sequencer, channel and next stage
xpix fd pix col pixel_supply 0 pixel
xseq rst_n start test_en test_step ph_rst ph_col ph_ta ph_tb sample busy gain1 gain0 dvdd 0 sequencer
+ reset_clocks={reset_clocks} signal_clocks={signal_clocks} gain={gain}
xdut avdd 0 dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout homogain_channel
xnext vout 0 next_stage
.ends row_fixture
