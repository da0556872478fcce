* Channel fixture with bench-source phases

* Normal rows from bench sources in the sequencer's timing
* Rows run back to back from the clock edge at t0, as the sequencer runs
* them with start held high: reset_clocks with S_RST closed, one release
* and one transfer clock, signal_clocks, one sample clock and one idle
* clock. Before t0 the sequencer's reset holds S_RST closed and S_COL open,
* and from t0 on S_COL stays closed between rows. Each level leaves its
* source 0.2 ns after its clock edge, as the co-simulated sequencer's
* outputs do, through the same kit buffers. The deck must include the kit's
* standard cells and define vdig.
.subckt channel_row_phases ph_rst ph_col ph_ta ph_tb sample dvdd dvss t0=1012.5n reset_clocks=24
+ signal_clocks=24 period=50n
.param length={(reset_clocks + signal_clocks + 4)*period}
vrst_rows q_rst_rows dvss pulse(0 {vdig} {t0 + 0.2n} 50p 50p {reset_clocks*period - 50p} {length})
vrst_held q_rst q_rst_rows pwl(0 {vdig} {t0 + 0.2n} {vdig} {t0 + 0.25n} 0)
vcol q_col dvss pwl(0 0 {t0 + 0.2n} 0 {t0 + 0.25n} {vdig})
vsample q_sample dvss pulse(0 {vdig} {t0 + 0.2n + (reset_clocks + signal_clocks + 2)*period} 50p 50p
+ {period - 50p} {length})
xbrst ph_rst q_rst dvdd dvss sg13g2_buf_2
xbcol ph_col q_col dvdd dvss sg13g2_buf_2
xbta ph_ta dvss dvdd dvss sg13g2_buf_2
xbtb ph_tb dvss dvdd dvss sg13g2_buf_2
xbsample sample q_sample dvdd dvss sg13g2_buf_2
.ends channel_row_phases

* Channel in its bench, in normal rows from bench sources
* The pins are those of row_fixture without the mode and busy pins. The
* first row's reset phase begins on the clock edge at t0. The gain may
* change once, to next_gain at tgain, which a bench places between rows.
.subckt source_fixture fd avdd dvdd pixel_supply vout col pix vref vta vtb ph_rst ph_col ph_ta ph_tb
+ sample t0=1012.5n reset_clocks=24 signal_clocks=24 gain=4 next_gain=0 tgain=1

* bench levels and phases
xvref vref 0 reference_level level=1.2
xvta vta 0 reference_level level=1.5
xvtb vtb 0 reference_level level=1.25
xphases ph_rst ph_col ph_ta ph_tb sample dvdd 0 channel_row_phases t0={t0} reset_clocks={reset_clocks}
+ signal_clocks={signal_clocks}

* pixel, channel and next stage
xpix fd pix col pixel_supply 0 pixel
xdut avdd 0 dvdd col vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 vout homogain_channel
xgain gain1 gain0 0 gain_pins_change gain={gain} next={next_gain} tchange={tgain}
xnext vout 0 next_stage
.ends source_fixture
