// Sequencer and channel model testbench

`timescale 1ns / 1ps

module logic_bench #(
    // Model parameters of a typical channel
    // The gain-4 values come from the model_gain bench's block runs at tt
    // (signoff sim signoff/homogain.toml model_gain --corner tt, extracted
    // OTA), and QOS_C is that run's output offset of 1.851 mV times its Cf.
    // The model bench does not print the other modes yet, so their Cf is the
    // gain-4 Cf scaled by the unit count (8, 4 and 1 units against 2), and
    // their Cp is the gain-4 Cp, which the selected groups move by only a few
    // fF. The noise is kept at 0, because the settled check leaves no room
    // for a random sample in each row.
    parameter real CS_F = 999.88e-15,
    parameter real CF_G1_F = 999.88e-15,
    parameter real CF_G2_F = 499.94e-15,
    parameter real CF_G4_F = 249.97e-15,
    parameter real CF_G8_F = 124.985e-15,
    parameter real CP_G1_F = 73.27e-15,
    parameter real CP_G2_F = 73.27e-15,
    parameter real CP_G4_F = 73.27e-15,
    parameter real CP_G8_F = 73.27e-15,
    parameter real A_OTA = 3.537e6,
    parameter real TAU_S = 17.29e-9,
    parameter real SLEW_V_PER_S = 30.97e6,
    parameter real QOS_C = 1.851e-3 * 249.97e-15,
    parameter real NOISE_V = 0.0,
    parameter integer SEED = 1,
    parameter real STEP_NS = 1.0
);

    // Bench levels and timing
    localparam real PERIOD_NS = 50.0;
    localparam real VREF_V = 1.2;
    localparam real VTA_V = 1.5;
    localparam real VTB_V = 1.25;
    localparam real OUTPUT_LOW_V = 1.2;
    localparam real OUTPUT_HIGH_V = 2.4;
    localparam real COLUMN_RESET_V = 1.9;
    localparam real PIXEL_RESET_NS = 5.0;
    localparam real TRANSFER_NS = 25.0;
    localparam integer WAIT_CLOCKS = 300;

    // Place every bench event half a model step away from the model's updates.
    // A column step or a phase edge is then taken up at the next update, and a
    // read at a strobe sees the update before it, with no race at equal times.
    localparam real CLOCK_OFFSET_NS = STEP_NS / 2.0;

    // Rows whose signal phase lasts this long are checked against the settled
    // output, shorter ones against the settling law
    localparam real SETTLED_PHASE_NS = 1000.0;

    // The model's own residual at a strobe 1 us or more after the step is at
    // most its largest error (3.3 V, from a rail) times exp(-1000 ns / tau)
    // once it stops slewing, which takes at most 110 ns. The tolerance of
    // 0.1 mV stays above that residual for any loop time constant up to about
    // 80 ns, and the longest here, gain 8's, is about 31 ns.
    localparam real SETTLED_TOLERANCE_V = 100.0e-6;

    // The model evaluates its law every STEP_NS, so an edge is taken up as
    // much as one step late and a read can be one step old. The tolerance of
    // a short row is the change of the law over one step either side of the
    // strobe, plus 1 uV of rounding.
    localparam real LAW_FLOOR_V = 1.0e-6;

    // Gain codes on gain1 gain0
    localparam [1:0] GAIN_1 = 2'b00;
    localparam [1:0] GAIN_2 = 2'b01;
    localparam [1:0] GAIN_4 = 2'b10;
    localparam [1:0] GAIN_8 = 2'b11;

    // Row modes
    localparam integer NORMAL = 0;
    localparam integer ZERO   = 1;
    localparam integer STEP   = 2;

    // Source switches onto BP, as {ph_col, ph_ta, ph_tb}
    localparam [2:0] NONE    = 3'b000;
    localparam [2:0] SRC_COL = 3'b100;
    localparam [2:0] SRC_TA  = 3'b010;
    localparam [2:0] SRC_TB  = 3'b001;

    reg       clk = 1'b0;
    reg       rst_n;
    reg       start;
    reg       test_en;
    reg       test_step;
    reg [7:0] reset_clocks;
    reg [7:0] signal_clocks;
    reg [1:0] gain;

    wire ph_rst, ph_col, ph_ta, ph_tb, sample, busy, gain1, gain0;
    wire [7:0] outputs = {gain1, gain0, ph_rst, ph_col, ph_ta, ph_tb, sample, busy};
    wire [2:0] sources = {ph_col, ph_ta, ph_tb};
    wire [1:0] gain_pins = {gain1, gain0};

    real col = COLUMN_RESET_V;
    real vta = VTA_V;
    real vtb = VTB_V;
    real vref = VREF_V;
    wire real vout;

    cds_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .start(start),
        .test_en(test_en), .test_step(test_step),
        .reset_clocks(reset_clocks), .signal_clocks(signal_clocks), .gain(gain),
        .ph_rst(ph_rst), .ph_col(ph_col), .ph_ta(ph_ta), .ph_tb(ph_tb),
        .sample(sample), .busy(busy), .gain1(gain1), .gain0(gain0)
    );

    homogain_channel_model #(
        .CS_F(CS_F),
        .CF_G1_F(CF_G1_F), .CF_G2_F(CF_G2_F), .CF_G4_F(CF_G4_F), .CF_G8_F(CF_G8_F),
        .CP_G1_F(CP_G1_F), .CP_G2_F(CP_G2_F), .CP_G4_F(CP_G4_F), .CP_G8_F(CP_G8_F),
        .A_OTA(A_OTA), .TAU_S(TAU_S), .SLEW_V_PER_S(SLEW_V_PER_S), .QOS_C(QOS_C),
        .NOISE_V(NOISE_V), .SEED(SEED), .STEP_NS(STEP_NS)
    ) channel (
        .ph_rst(ph_rst), .ph_col(ph_col), .ph_ta(ph_ta), .ph_tb(ph_tb),
        .gain1(gain1), .gain0(gain0),
        .col(col), .vta(vta), .vtb(vtb), .vref(vref), .vout(vout)
    );

    initial begin
        #(CLOCK_OFFSET_NS);
        forever #(PERIOD_NS / 2.0) clk = ~clk;
    end

    // Column falls of the nine levels
    real falls [0:8];
    initial begin
        falls[0] = 0.005;
        falls[1] = 0.04125;
        falls[2] = 0.0775;
        falls[3] = 0.11375;
        falls[4] = 0.15;
        falls[5] = 0.18625;
        falls[6] = 0.2225;
        falls[7] = 0.25875;
        falls[8] = 0.295;
    end

    // Row under test
    integer row_number = 0;
    integer row_mode = NORMAL;
    integer row_signal = 1;
    real    row_fall = 0.0;
    real    row_input = 0.0;
    reg [1:0] row_gain = GAIN_4;
    string  row_label = "reset";
    reg     row_active = 1'b0;
    reg     output_read = 1'b0;
    real    output_v = 0.0;
    real    output_expected_v = 0.0;
    string  output_rule = "";

    integer checks = 0;
    integer failures = 0;
    integer rows = 0;
    integer reset_unknowns = 0;
    integer reset_samples = 0;
    integer seed = 20240613;

    task automatic check(input reg passed, input string what, input string detail);
        begin
            checks = checks + 1;
            if (passed !== 1'b1) begin
                failures = failures + 1;
                $display("  FAIL at %t, row %0d (%0s): %0s, %0s", $realtime, row_number,
                         row_label, what, detail);
            end
        end
    endtask

    function automatic real magnitude(input real value);
        magnitude = (value < 0.0) ? -value : value;
    endfunction

    function automatic integer closed_count(input [2:0] switches);
        closed_count = switches[0] + switches[1] + switches[2];
    endfunction

    function automatic string mode_name(input integer mode);
        case (mode)
            NORMAL:  mode_name = "normal";
            ZERO:    mode_name = "test zero";
            default: mode_name = "test step";
        endcase
    endfunction

    // Law of each gain mode
    function automatic integer nominal_gain(input [1:0] code);
        nominal_gain = 1 << code;
    endfunction

    function automatic real feedback_cf(input [1:0] code);
        case (code)
            GAIN_1:  feedback_cf = CF_G1_F;
            GAIN_2:  feedback_cf = CF_G2_F;
            GAIN_4:  feedback_cf = CF_G4_F;
            default: feedback_cf = CF_G8_F;
        endcase
    endfunction

    function automatic real feedback_beta(input [1:0] code);
        real cp;
        begin
            case (code)
                GAIN_1:  cp = CP_G1_F;
                GAIN_2:  cp = CP_G2_F;
                GAIN_4:  cp = CP_G4_F;
                default: cp = CP_G8_F;
            endcase
            feedback_beta = feedback_cf(code) / (CS_F + feedback_cf(code) + cp);
        end
    endfunction

    // G = (Cs/Cf) / (1 + 1/(A beta))
    function automatic real mode_gain(input [1:0] code);
        mode_gain = (CS_F / feedback_cf(code)) / (1.0 + 1.0 / (A_OTA * feedback_beta(code)));
    endfunction

    function automatic real mode_offset(input [1:0] code);
        mode_offset = QOS_C / feedback_cf(code);
    endfunction

    // The loop's time constant scales as 1/beta from the gain-4 step
    function automatic real mode_tau(input [1:0] code);
        mode_tau = TAU_S * feedback_beta(GAIN_4) / feedback_beta(code);
    endfunction

    // Settling law of the model from an output of start_v, elapsed_ns after
    // its target stepped to target_v: slew down to an error of SR tau, then
    // decay with tau
    function automatic real settle(input real start_v, input real target_v, input real elapsed_ns,
                                   input [1:0] code);
        real error_v, linear_v, slew_ns, direction, elapsed, tau;
        begin
            elapsed = (elapsed_ns < 0.0) ? 0.0 : elapsed_ns;
            error_v = target_v - start_v;
            tau = mode_tau(code);
            linear_v = SLEW_V_PER_S * tau;
            direction = (error_v < 0.0) ? -1.0 : 1.0;
            if (magnitude(error_v) > linear_v) begin
                slew_ns = 1.0e9 * (magnitude(error_v) - linear_v) / SLEW_V_PER_S;
                if (elapsed <= slew_ns)
                    settle = start_v + direction * SLEW_V_PER_S * elapsed * 1.0e-9;
                else
                    settle = target_v - direction * linear_v * $exp(-(elapsed - slew_ns) * 1.0e-9 / tau);
            end else begin
                settle = target_v - error_v * $exp(-elapsed * 1.0e-9 / tau);
            end
        end
    endfunction

    // Bench pixel
    // The pixel resets early in each reset phase and transfers 25 ns after
    // S_RST opens, as the transistor bench's pixel does.
    realtime column_step_time = 0.0;
    real     column_step_vout = 0.0;
    integer  column_step_row = -1;

    always @(posedge ph_rst) begin
        #(PIXEL_RESET_NS);
        col = COLUMN_RESET_V;
    end

    always @(negedge ph_rst) begin
        if (rst_n === 1'b1) begin
            #(TRANSFER_NS);
            col = COLUMN_RESET_V - row_fall;
            column_step_time = $realtime;
            column_step_vout = vout;
            column_step_row = row_number;
        end
    end

    // Record the edges that start a row's settling
    realtime release_time = 0.0;
    real     release_vout = 0.0;
    integer  release_row = -1;
    realtime step_time = 0.0;
    real     step_vout = 0.0;
    integer  step_row = -1;

    always @(negedge ph_rst) begin
        if (rst_n === 1'b1) begin
            release_time = $realtime;
            release_vout = vout;
            release_row = row_number;
        end
    end

    always @(posedge ph_tb) begin
        if (rst_n === 1'b1) begin
            step_time = $realtime;
            step_vout = vout;
            step_row = row_number;
        end
    end

    // Break-before-make on BP
    // Wait 1 ps after a change so that the bits of one clock edge are judged
    // together, then require at most one closed source and a time with every
    // source open between two closed ones.
    reg [2:0] stable_sources = NONE;
    realtime  open_since = 0.0;

    always @(sources) begin
        if (rst_n === 1'b1) begin
            #0.001;
            judge_sources($realtime - 0.001);
        end
    end

    always @(negedge rst_n) begin
        stable_sources = NONE;
        open_since = $realtime;
    end

    task judge_sources(input realtime changed);
        reg [2:0] now_sources;
        begin
            now_sources = sources;
            if (now_sources !== stable_sources) begin
                check((^now_sources) !== 1'bx && closed_count(now_sources) <= 1,
                      "at most one source closed on BP",
                      $sformatf("got {ph_col, ph_ta, ph_tb} %b", now_sources));
                if (now_sources != NONE) begin
                    if (stable_sources != NONE)
                        check(1'b0, "every source open before another closes",
                              $sformatf("went from %b to %b directly", stable_sources, now_sources));
                    else
                        check(changed > open_since, "every source open before another closes",
                              $sformatf("%b closed with no time open", now_sources));
                end else begin
                    open_since = changed;
                end
                stable_sources = now_sources;
            end
        end
    endtask

    // Output at the strobe
    always @(posedge sample) begin
        if (rst_n === 1'b1 && row_active)
            judge_output;
    end

    task judge_output;
        real     target_v, start_v, elapsed_ns, tolerance_v;
        realtime from_time;
        integer  from_row;
        begin
            output_read = 1'b1;
            output_v = vout;
            target_v = VREF_V + mode_offset(row_gain) + mode_gain(row_gain) * row_input;
            check(target_v >= OUTPUT_LOW_V && target_v <= OUTPUT_HIGH_V, "row's output within the output range",
                  $sformatf("expected %.6f V, outside %.1f to %.1f V", target_v, OUTPUT_LOW_V, OUTPUT_HIGH_V));

            if (row_signal * PERIOD_NS >= SETTLED_PHASE_NS) begin
                // Check the settled output
                output_expected_v = target_v;
                output_rule = "settled";
                check(magnitude(output_v - target_v) <= SETTLED_TOLERANCE_V,
                      "settled output at the strobe",
                      $sformatf("expected %.6f V within %.3f mV, got %.6f V", target_v,
                                1.0e3 * SETTLED_TOLERANCE_V, output_v));
            end else begin
                // Follow the law from the edge that set the row's target
                case (row_mode)
                    NORMAL: begin
                        from_time = column_step_time;
                        start_v = column_step_vout;
                        from_row = column_step_row;
                    end
                    ZERO: begin
                        from_time = release_time;
                        start_v = release_vout;
                        from_row = release_row;
                    end
                    default: begin
                        from_time = step_time;
                        start_v = step_vout;
                        from_row = step_row;
                    end
                endcase
                output_rule = "settling law";
                check(from_row == row_number, "edge of the row's step before the strobe",
                      $sformatf("last one seen in row %0d", from_row));
                elapsed_ns = $realtime - from_time;
                output_expected_v = settle(start_v, target_v, elapsed_ns, row_gain);
                tolerance_v = magnitude(settle(start_v, target_v, elapsed_ns + STEP_NS, row_gain)
                                        - settle(start_v, target_v, elapsed_ns - STEP_NS, row_gain))
                              + LAW_FLOOR_V;
                check(magnitude(output_v - output_expected_v) <= tolerance_v,
                      "output on the settling law at the strobe",
                      $sformatf("expected %.6f V within %.3f mV, %.1f ns after the step from %.6f V towards %.6f V, got %.6f V",
                                output_expected_v, 1.0e3 * tolerance_v, elapsed_ns, start_v,
                                target_v, output_v));
            end
        end
    endtask

    // Drive inputs that the sequencer must ignore
    // From the clock ask_after of a row on, the gain input holds ask_gain
    // instead of random codes, as a gain asked for in the middle of a row.
    integer   row_clock = 0;
    integer   ask_after = -1;
    reg [1:0] ask_gain = GAIN_4;

    task scramble_inputs;
        begin
            test_en = $random(seed);
            test_step = $random(seed);
            reset_clocks = $random(seed);
            signal_clocks = $random(seed);
            row_clock = row_clock + 1;
            if (ask_after >= 0 && row_clock >= ask_after)
                gain = ask_gain;
            else
                gain = $random(seed);
        end
    endtask

    task count_unknowns;
        integer index;
        begin
            reset_samples = reset_samples + 1;
            for (index = 0; index < 8; index = index + 1)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                    reset_unknowns = reset_unknowns + 1;
        end
    endtask

    // Gain pins
    // They may move only at the clock edge that starts a row, so a move seen
    // between two falling edges with busy high at both is counted.
    reg [1:0] previous_gain = GAIN_4;
    reg       previous_busy = 1'b0;
    integer   gain_moves = 0;

    always @(negedge clk) begin
        if (rst_n === 1'b1 && gain_pins !== previous_gain && !(previous_busy === 1'b0 && busy === 1'b1))
            gain_moves = gain_moves + 1;
        previous_gain = gain_pins;
        previous_busy = busy;
    end

    // One row, walked clock by clock at the falling edges
    reg [2:0] held_source = NONE;
    reg [1:0] held_gain = GAIN_4;

    // Count the clocks while ph_rst is high (or not high), and those whose
    // sources differ from the expected ones
    task count_phase(input reg while_high, input [2:0] expected, output integer clocks,
                     output integer wrong, output realtime wrong_at);
        begin
            clocks = 0;
            wrong = 0;
            wrong_at = 0.0;
            while ((ph_rst === 1'b1) == while_high && clocks < WAIT_CLOCKS) begin
                if (sources !== expected) begin
                    if (wrong == 0)
                        wrong_at = $realtime;
                    wrong = wrong + 1;
                end
                clocks = clocks + 1;
                @(negedge clk);
                scramble_inputs;
            end
        end
    endtask

    task run_row(input integer mode, input integer level, input [1:0] code, input [7:0] reset_length,
                 input [7:0] signal_length);
        reg [2:0] reset_source, signal_source, expected_source, break_source;
        integer   reset_expected, signal_expected, clocks, wrong, ta_open_at, tb_close_at, moves_before;
        realtime  wrong_at;
        reg       source_break, break_expected;
        string    first_wrong;
        begin
            reset_expected = (reset_length == 0) ? 1 : reset_length;
            signal_expected = (signal_length == 0) ? 1 : signal_length;
            reset_source = (mode == NORMAL) ? SRC_COL : SRC_TA;
            signal_source = (mode == NORMAL) ? SRC_COL : (mode == STEP) ? SRC_TB : SRC_TA;
            source_break = (held_source != NONE && held_source != reset_source);
            break_expected = source_break || (code != held_gain);
            break_source = source_break ? NONE : held_source;

            // Scale the falls and the test step by 4 over the gain, so that
            // every mode spans the same output range
            row_number = row_number + 1;
            row_mode = mode;
            row_signal = signal_expected;
            row_gain = code;
            row_fall = falls[level] * 4.0 / nominal_gain(code);
            if (mode == STEP)
                vtb = VTA_V - (VTA_V - VTB_V) * 4.0 / nominal_gain(code);
            row_input = (mode == NORMAL) ? row_fall : (mode == STEP) ? vta - vtb : 0.0;
            row_label = $sformatf("%0s %0d/%0d gain %0d", mode_name(mode), reset_length, signal_length,
                                  nominal_gain(code));
            if (ask_after >= 0)
                row_label = $sformatf("%0s, gain %0d asked for from clock %0d", row_label,
                                      nominal_gain(ask_gain), ask_after);
            row_active = 1'b1;
            output_read = 1'b0;

            // Present the row for one clock, then scramble the inputs
            test_en = (mode != NORMAL);
            test_step = (mode == STEP);
            reset_clocks = reset_length;
            signal_clocks = signal_length;
            gain = code;
            start = 1'b1;
            row_clock = 0;
            @(negedge clk);
            start = 1'b0;
            moves_before = gain_moves;
            scramble_inputs;
            check(busy === 1'b1, "busy from the clock after start", $sformatf("got %b", busy));
            check(gain_pins === code, "row's gain on the pins from its first clock",
                  $sformatf("expected %b, got %b", code, gain_pins));

            // Count the clocks before the reset phase, one after a mode or gain change
            count_phase(1'b0, break_source, clocks, wrong, wrong_at);
            check(clocks == (break_expected ? 1 : 0) && wrong == 0,
                  "clocks before the reset phase, with only the reset source held",
                  $sformatf("expected %0d, got %0d of which %0d with another source closed, first at %t",
                            break_expected ? 1 : 0, clocks, wrong, wrong_at));

            // Reset phase
            count_phase(1'b1, reset_source, clocks, wrong, wrong_at);
            check(clocks == reset_expected, "reset phase length",
                  $sformatf("expected %0d clocks, got %0d", reset_expected, clocks));
            check(wrong == 0, "reset phase source",
                  $sformatf("expected %b, got another in %0d clocks, first at %t", reset_source,
                            wrong, wrong_at));

            // Gap and signal phase, from the first clock with S_RST open
            clocks = 0;
            wrong = 0;
            ta_open_at = -1;
            tb_close_at = -1;
            first_wrong = "";
            while (sample !== 1'b1 && clocks < WAIT_CLOCKS) begin
                if (mode == STEP)
                    expected_source = (clocks == 0) ? SRC_TA : (clocks == 1) ? NONE : SRC_TB;
                else
                    expected_source = signal_source;
                if (sources !== expected_source || ph_rst !== 1'b0) begin
                    if (wrong == 0)
                        first_wrong = $sformatf("first at %t, clock %0d after S_RST opened: expected ph_rst 0 and sources %b, got %b and %b",
                                                $realtime, clocks, expected_source, ph_rst, sources);
                    wrong = wrong + 1;
                end
                if (ph_ta !== 1'b1 && ta_open_at < 0)
                    ta_open_at = clocks;
                if (ph_tb === 1'b1 && tb_close_at < 0)
                    tb_close_at = clocks;
                clocks = clocks + 1;
                @(negedge clk);
                scramble_inputs;
            end
            check(clocks == signal_expected + 2, "strobe at the clock after the signal phase",
                  $sformatf("expected %0d clocks after S_RST opens, got %0d", signal_expected + 2, clocks));
            check(wrong == 0, "S_RST open and the row's source in the gap and signal phase",
                  first_wrong);
            if (mode == STEP) begin
                check(ta_open_at == 1, "S_TA opens one clock after S_RST",
                      $sformatf("opened %0d clocks after", ta_open_at));
                check(tb_close_at == 2, "S_TB closes one clock after S_TA opens",
                      $sformatf("closed %0d clocks after S_RST opened", tb_close_at));
            end

            // Strobe
            check(sources === signal_source && ph_rst === 1'b0, "signal source closed at the strobe",
                  $sformatf("expected ph_rst 0, sources %b, got %b, %b", signal_source, ph_rst, sources));
            @(negedge clk);
            check(sample === 1'b0, "strobe one clock wide", "still high a clock later");
            check(busy === 1'b0, "row ends at the clock after the strobe", "busy still high");
            check(sources === signal_source, "signal source held after the row",
                  $sformatf("expected %b, got %b", signal_source, sources));
            check(output_read, "output read at the strobe", "no strobe");
            check(gain_moves == moves_before && gain_pins === code, "gain pins steady through the row",
                  $sformatf("%0d moves, %b after the row against %b", gain_moves - moves_before,
                            gain_pins, code));
            held_source = signal_source;
            held_gain = code;
            row_active = 1'b0;
            rows = rows + 1;

            $display("row %0d, %0s, input %.2f mV: strobe %0d clocks after S_RST opened, vout %.6f V against %.6f V (%0s)",
                     row_number, row_label, 1.0e3 * row_input, clocks, output_v, output_expected_v,
                     output_rule);
        end
    endtask

    integer level, mode, reset_index, signal_index, index;
    reg [1:0] code;
    reg [7:0] lengths [0:3];

    initial begin
        $timeformat(-9, 1, " ns", 1);
        lengths[0] = 8'd0;
        lengths[1] = 8'd1;
        lengths[2] = 8'd24;
        lengths[3] = 8'd255;
        for (index = 0; index < 4; index = index + 1) begin
            code = index;
            $display("logic bench: gain %0d at %.6f, time constant %.2f ns, outputs %.6f to %.6f V",
                     nominal_gain(code), mode_gain(code), 1.0e9 * mode_tau(code),
                     VREF_V + mode_offset(code) + mode_gain(code) * falls[0] * 4.0 / nominal_gain(code),
                     VREF_V + mode_offset(code) + mode_gain(code) * falls[8] * 4.0 / nominal_gain(code));
        end

        // Hold reset with unknown inputs
        start = 1'bx;
        test_en = 1'bx;
        test_step = 1'bx;
        reset_clocks = 8'bx;
        signal_clocks = 8'bx;
        gain = 2'bx;
        #1 rst_n = 1'b0;
        #1 count_unknowns;
        repeat (4) begin
            @(negedge clk);
            count_unknowns;
        end

        // Hold reset with random inputs
        repeat (8) begin
            start = $random(seed);
            scramble_inputs;
            @(negedge clk);
            count_unknowns;
        end
        check(outputs === {GAIN_4, 6'b100000}, "only S_RST closed and gain 4 while in reset",
              $sformatf("got %b", outputs));

        // Release reset with start low and unknown inputs
        start = 1'b0;
        test_en = 1'bx;
        test_step = 1'bx;
        reset_clocks = 8'bx;
        signal_clocks = 8'bx;
        gain = 2'bx;
        rst_n = 1'b1;
        repeat (4) begin
            @(negedge clk);
            count_unknowns;
        end

        // Keep start low with random inputs
        repeat (8) begin
            scramble_inputs;
            @(negedge clk);
            count_unknowns;
        end
        check(outputs === {GAIN_4, 6'b000000}, "idle after reset with every switch open at gain 4",
              $sformatf("got %b", outputs));
        $display("reset test: %0d unknown output bits in %0d samples of 8 outputs",
                 reset_unknowns, reset_samples);

        // Run the nine levels in normal rows at gain 4, then at 1, 2 and 8
        for (level = 0; level < 9; level = level + 1)
            run_row(NORMAL, level, GAIN_4, 8'd24, 8'd24);
        for (index = 0; index < 4; index = index + 1)
            if (index != GAIN_4)
                for (level = 0; level < 9; level = level + 1)
                    run_row(NORMAL, level, index, 8'd24, 8'd24);

        // Change modes between rows
        run_row(ZERO, 0, GAIN_4, 8'd24, 8'd24);
        run_row(STEP, 0, GAIN_4, 8'd24, 8'd24);
        run_row(ZERO, 0, GAIN_4, 8'd24, 8'd24);
        run_row(STEP, 0, GAIN_4, 8'd24, 8'd24);
        run_row(STEP, 0, GAIN_4, 8'd24, 8'd24);
        run_row(ZERO, 0, GAIN_4, 8'd24, 8'd24);
        run_row(ZERO, 0, GAIN_4, 8'd24, 8'd24);
        run_row(NORMAL, 4, GAIN_4, 8'd24, 8'd24);
        run_row(STEP, 0, GAIN_4, 8'd24, 8'd24);
        run_row(NORMAL, 8, GAIN_4, 8'd24, 8'd24);
        run_row(ZERO, 0, GAIN_4, 8'd24, 8'd24);
        run_row(NORMAL, 0, GAIN_4, 8'd24, 8'd24);

        // Change modes and gains together between rows
        run_row(ZERO, 0, GAIN_8, 8'd24, 8'd24);
        run_row(STEP, 0, GAIN_8, 8'd24, 8'd24);
        run_row(STEP, 0, GAIN_1, 8'd24, 8'd24);
        run_row(ZERO, 0, GAIN_2, 8'd24, 8'd24);
        run_row(STEP, 0, GAIN_2, 8'd24, 8'd24);
        run_row(NORMAL, 6, GAIN_1, 8'd24, 8'd24);
        run_row(ZERO, 0, GAIN_1, 8'd24, 8'd24);
        run_row(NORMAL, 2, GAIN_8, 8'd24, 8'd24);

        // Ask for another gain in the middle of a row, in its signal phase and
        // in its reset phase. The row keeps its gain and the next takes the new one.
        ask_gain = GAIN_2;
        ask_after = 30;
        run_row(NORMAL, 7, GAIN_8, 8'd24, 8'd24);
        ask_after = -1;
        run_row(NORMAL, 7, GAIN_2, 8'd24, 8'd24);
        ask_gain = GAIN_8;
        ask_after = 5;
        run_row(NORMAL, 3, GAIN_1, 8'd24, 8'd24);
        ask_after = -1;
        run_row(NORMAL, 3, GAIN_8, 8'd24, 8'd24);
        ask_gain = GAIN_4;
        ask_after = 30;
        run_row(STEP, 0, GAIN_8, 8'd24, 8'd24);
        ask_after = -1;
        run_row(STEP, 0, GAIN_4, 8'd24, 8'd24);

        // Run every pair of lengths in each mode, with the gain turning over
        level = 8;
        code = GAIN_4;
        for (reset_index = 0; reset_index < 4; reset_index = reset_index + 1)
            for (signal_index = 0; signal_index < 4; signal_index = signal_index + 1)
                for (mode = NORMAL; mode <= STEP; mode = mode + 1) begin
                    run_row(mode, level, code, lengths[reset_index], lengths[signal_index]);
                    level = (level + 5) % 9;
                    if (signal_index == 3)
                        code = code + 1;
                end

        // Hold the last source between rows
        repeat (8) begin
            check(sources === held_source && ph_rst === 1'b0 && busy === 1'b0,
                  "signal source held after the last row",
                  $sformatf("expected %b, got %b", held_source, sources));
            @(negedge clk);
        end

        $display("%0d rows, %0d checks, %0d failed", rows, checks, failures);
        $display("reset_unknowns = %0d", reset_unknowns);
        $display("bench_failures = %0d", failures);
        $finish(0);
    end

endmodule
