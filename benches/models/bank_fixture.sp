* Bank fixtures of the testbenches

* Normal rows from bench sources in the sequencer's timing
* Rows run back to back from the clock edge at t0, as the sequencer runs
* them with start held high: reset_clocks with S_RST closed, one release
* and one transfer clock, signal_clocks, one sample clock and one idle
* clock. Before t0 the sequencer's reset holds S_RST closed and S_COL open.
* Each level leaves the source 0.2 ns after its clock edge, as the
* co-simulated sequencer's outputs do, through the same kit buffers. The
* sequencer's own order and timing are checked by its testbench and the
* logic bench, so the bank's testbenches carry no clock.
.subckt row_phases ph_rst ph_col ph_ta ph_tb sample dvdd dvss t0=2u reset_clocks=8 signal_clocks=24
+ period=50n
vrst_rows q_rst_rows dvss pulse(0 {vdig} {t0 + 0.2n} 50p 50p {reset_clocks*period - 50p}
+ {(reset_clocks + signal_clocks + 4)*period})
vrst_held q_rst q_rst_rows pwl(0 {vdig} {t0 + 0.2n} {vdig} {t0 + 0.25n} 0)
vcol q_col dvss pwl(0 0 {t0 + 0.2n} 0 {t0 + 0.25n} {vdig})
vsample q_sample dvss pulse(0 {vdig} {t0 + 0.2n + (reset_clocks + signal_clocks + 2)*period} 50p 50p
+ {period - 50p} {(reset_clocks + signal_clocks + 4)*period})
xbrst ph_rst q_rst dvdd dvss sg13g2_buf_2
xbcol ph_col q_col dvdd dvss sg13g2_buf_2
xbta ph_ta dvss dvdd dvss sg13g2_buf_2
xbtb ph_tb dvss dvdd dvss sg13g2_buf_2
xbsample sample q_sample dvdd dvss sg13g2_buf_2
.ends row_phases

* Bank in its bench, in normal rows
.subckt bank_row_fixture fd fd_dark avdd dvdd pixel_supply vref vta vtb
+ col_near vout_near col_dark vout_dark col_far vout_far ph_rst ph_col ph_ta ph_tb sample
+ t0=2u reset_clocks=8 signal_clocks=24 gain=4

* tester levels and phases
xvref vref 0 tester_level level=1.2
xvta vta 0 tester_level level=1.5
xvtb vtb 0 tester_level level=1.25
xphases ph_rst ph_col ph_ta ph_tb sample dvdd 0 row_phases t0={t0} reset_clocks={reset_clocks}
+ signal_clocks={signal_clocks}

* bank
xbank avdd 0 dvdd vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 fd fd_dark pixel_supply
+ col_near vout_near sn_near col_dark vout_dark sn_dark col_far vout_far sn_far
+ vout_g1 sn_g1 vout_m1 sn_m1 vout_m2 sn_m2 vout_g16 sn_g16 homogain_bank
xgain gain1 gain0 0 gain_pins gain={gain}
.ends bank_row_fixture

* Two normal rows and a test zero and a test step row from bench sources
* The rows follow the sequencer's timing with start held high and the mode
* pins set before each row: rows 0 and 1 are normal, row 2 is a test-zero
* row, which begins with one break clock because S_COL is still held, and
* row 3 is a test-step row, in which S_TA opens one clock before S_TB
* closes. Each level leaves its source 0.2 ns after its clock edge.
.subckt test_row_phases ph_rst ph_col ph_ta ph_tb sample dvdd dvss t0=2u reset_clocks=8
+ signal_clocks=24 period=50n
.param length={reset_clocks + signal_clocks + 4}
.param r0={t0 + 0.2n} r1={r0 + length*period} b2={r0 + 2*length*period}
.param r2={b2 + period} r3={r2 + (length + 1)*period}
.param held={reset_clocks*period} sampled={(reset_clocks + signal_clocks + 2)*period}
vrst q_rst dvss pwl(0 {vdig} {r0 + held} {vdig} {r0 + held + 50p} 0
+ {r1} 0 {r1 + 50p} {vdig} {r1 + held} {vdig} {r1 + held + 50p} 0
+ {r2} 0 {r2 + 50p} {vdig} {r2 + held} {vdig} {r2 + held + 50p} 0
+ {r3} 0 {r3 + 50p} {vdig} {r3 + held} {vdig} {r3 + held + 50p} 0)
vcol q_col dvss pwl(0 0 {r0} 0 {r0 + 50p} {vdig} {b2} {vdig} {b2 + 50p} 0)
vta q_ta dvss pwl(0 0 {r2} 0 {r2 + 50p} {vdig} {r3 + held + period} {vdig}
+ {r3 + held + period + 50p} 0)
vtb q_tb dvss pwl(0 0 {r3 + held + 2*period} 0 {r3 + held + 2*period + 50p} {vdig})
vsample q_sample dvss pwl(0 0
+ {r0 + sampled} 0 {r0 + sampled + 50p} {vdig} {r0 + sampled + period} {vdig} {r0 + sampled + period + 50p} 0
+ {r1 + sampled} 0 {r1 + sampled + 50p} {vdig} {r1 + sampled + period} {vdig} {r1 + sampled + period + 50p} 0
+ {r2 + sampled} 0 {r2 + sampled + 50p} {vdig} {r2 + sampled + period} {vdig} {r2 + sampled + period + 50p} 0
+ {r3 + sampled} 0 {r3 + sampled + 50p} {vdig} {r3 + sampled + period} {vdig} {r3 + sampled + period + 50p} 0)
xbrst ph_rst q_rst dvdd dvss sg13g2_buf_2
xbcol ph_col q_col dvdd dvss sg13g2_buf_2
xbta ph_ta q_ta dvdd dvss sg13g2_buf_2
xbtb ph_tb q_tb dvdd dvss sg13g2_buf_2
xbsample sample q_sample dvdd dvss sg13g2_buf_2
.ends test_row_phases

* Bank in its bench, in two normal and two test rows
.subckt bank_test_fixture fd avdd dvdd pixel_supply vref vta vtb
+ col_near vout_near col_dark vout_dark col_far vout_far ph_rst ph_col ph_ta ph_tb sample
+ t0=2u reset_clocks=8 signal_clocks=24 gain=4

* tester levels and phases
xvref vref 0 tester_level level=1.2
xvta vta 0 tester_level level=1.5
xvtb vtb 0 tester_level level=1.25
xphases ph_rst ph_col ph_ta ph_tb sample dvdd 0 test_row_phases t0={t0} reset_clocks={reset_clocks}
+ signal_clocks={signal_clocks}

* bank, every column on the same pixel level
xbank avdd 0 dvdd vref vta vtb ph_rst ph_col ph_ta ph_tb gain1 gain0 fd fd pixel_supply
+ col_near vout_near sn_near col_dark vout_dark sn_dark col_far vout_far sn_far
+ vout_g1 sn_g1 vout_m1 sn_m1 vout_m2 sn_m2 vout_g16 sn_g16 homogain_bank
xgain gain1 gain0 0 gain_pins gain={gain}
.ends bank_test_fixture
