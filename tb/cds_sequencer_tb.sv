// CDS sequencer testbench

`timescale 1ns / 1ps

module cds_sequencer_tb;

    localparam PERIOD = 50.0;
    localparam QUEUE_DEPTH = 1024;

    // Source switches as {ph_col, ph_ta, ph_tb}
    localparam [2:0] NONE    = 3'b000;
    localparam [2:0] SRC_COL = 3'b100;
    localparam [2:0] SRC_TA  = 3'b010;
    localparam [2:0] SRC_TB  = 3'b001;

    // Gain codes
    localparam [1:0] GAIN_1 = 2'b00;
    localparam [1:0] GAIN_2 = 2'b01;
    localparam [1:0] GAIN_4 = 2'b10;
    localparam [1:0] GAIN_8 = 2'b11;

    // Modes of a row
    localparam integer NORMAL = 0;
    localparam integer STEP   = 1;
    localparam integer ZERO   = 2;

    reg       clk = 1'b0;
    reg       rst_n;
    reg       start = 1'b0;
    reg       test_en = 1'b0;
    reg       test_step = 1'b0;
    reg [7:0] reset_clocks = 8'd24;
    reg [7:0] signal_clocks = 8'd24;
    reg [1:0] gain = GAIN_4;

    wire ph_rst, ph_col, ph_ta, ph_tb, sample, busy, gain1, gain0;
    wire [7:0] outputs = {gain1, gain0, ph_rst, ph_col, ph_ta, ph_tb, sample, busy};
    wire [2:0] sources = {ph_col, ph_ta, ph_tb};
    wire [1:0] gain_pins = {gain1, gain0};

    cds_sequencer dut (
        .clk(clk), .rst_n(rst_n), .start(start),
        .test_en(test_en), .test_step(test_step),
        .reset_clocks(reset_clocks), .signal_clocks(signal_clocks), .gain(gain),
        .ph_rst(ph_rst), .ph_col(ph_col), .ph_ta(ph_ta), .ph_tb(ph_tb),
        .sample(sample), .busy(busy), .gain1(gain1), .gain0(gain0)
    );

    always #(PERIOD / 2) clk = ~clk;

    integer passed = 0;
    integer failed = 0;
    integer seed = 20240613;

    task check(input condition, input string what);
        begin
            if (condition) begin
                passed = passed + 1;
            end else begin
                failed = failed + 1;
                $display("  FAIL at %0t: %0s", $time, what);
            end
        end
    endtask

    // Reference model: the expected outputs of every clock of a row, queued
    // when the model sees start in an idle clock
    reg [7:0] expected_queue [0:QUEUE_DEPTH-1];
    integer   queue_head = 0;
    integer   queue_tail = 0;
    reg [2:0] model_held = NONE;
    reg [1:0] model_gain = GAIN_4;
    reg [7:0] expected = {GAIN_4, 6'b100000};
    integer   length_queue [0:63];
    integer   length_head = 0;
    integer   length_tail = 0;
    integer   rows_pushed = 0;
    integer   signal_length_of_row = 24;
    reg       step_of_row = 1'b0;

    task push(input [7:0] vector);
        begin
            expected_queue[queue_tail % QUEUE_DEPTH] = vector;
            queue_tail = queue_tail + 1;
        end
    endtask

    task push_row(input test, input step, input [7:0] reset_length, input [7:0] signal_length,
                  input [1:0] row_gain);
        reg [2:0] reset_source;
        reg [2:0] signal_source;
        reg [2:0] transfer_source;
        integer   rows, signals, i, length;
        begin
            rows = (reset_length == 0) ? 1 : reset_length;
            signals = (signal_length == 0) ? 1 : signal_length;
            reset_source = test ? SRC_TA : SRC_COL;
            signal_source = test ? (step ? SRC_TB : SRC_TA) : SRC_COL;
            transfer_source = (test && step) ? NONE : reset_source;
            length = rows + signals + 4;
            if (model_held != NONE && model_held != reset_source) begin
                push({row_gain, 1'b0, NONE, 1'b0, 1'b1});
                length = length + 1;
            end else if (row_gain != model_gain) begin
                push({row_gain, 1'b0, model_held, 1'b0, 1'b1});
                length = length + 1;
            end
            for (i = 0; i < rows; i = i + 1)
                push({row_gain, 1'b1, reset_source, 1'b0, 1'b1});
            push({row_gain, 1'b0, reset_source, 1'b0, 1'b1});
            push({row_gain, 1'b0, transfer_source, 1'b0, 1'b1});
            for (i = 0; i < signals; i = i + 1)
                push({row_gain, 1'b0, signal_source, 1'b0, 1'b1});
            push({row_gain, 1'b0, signal_source, 1'b1, 1'b1});
            push({row_gain, 1'b0, signal_source, 1'b0, 1'b0});
            model_held = signal_source;
            model_gain = row_gain;
            length_queue[length_tail % 64] = length;
            length_tail = length_tail + 1;
            rows_pushed = rows_pushed + 1;
            signal_length_of_row = signals;
            step_of_row = test && step;
        end
    endtask

    // Advance the model on every rising edge
    always @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            queue_head = 0;
            queue_tail = 0;
            length_head = 0;
            length_tail = 0;
            model_held = NONE;
            model_gain = GAIN_4;
            expected = {GAIN_4, 6'b100000};
        end else begin
            if (queue_head == queue_tail && start)
                push_row(test_en, test_step, reset_clocks, signal_clocks, gain);
            if (queue_head != queue_tail) begin
                expected = expected_queue[queue_head % QUEUE_DEPTH];
                queue_head = queue_head + 1;
            end else begin
                expected = {model_gain, 1'b0, model_held, 1'b0, 1'b0};
            end
        end
    end

    // Monitors, sampled at the falling edge and counted per scenario
    integer   clocks = 0;
    integer   trace_errors = 0;
    integer   unknown_errors = 0;
    integer   overlap_errors = 0;
    integer   break_errors = 0;
    integer   held_errors = 0;
    integer   gap_errors = 0;
    integer   length_errors = 0;
    integer   glitch_errors = 0;
    integer   gain_errors = 0;
    integer   lead_errors = 0;
    integer   rows_seen = 0;
    reg [1:0] previous_gain = GAIN_4;
    reg [2:0] previous_sources = NONE;
    reg [2:0] strobe_sources = NONE;
    reg       row_done = 1'b0;
    reg       previous_busy = 1'b0;
    reg       previous_rst = 1'b0;
    integer   busy_clocks = 0;
    integer   last_length = 0;
    integer   since_release = -1;
    integer   ta_open_at = -1;
    integer   tb_close_at = -1;
    integer   sample_at = -1;
    integer   row_signal = 24;
    reg       row_step = 1'b0;
    integer   last_rise_row = -1;
    integer   rise_period = 0;
    realtime  last_edge = 0.0;
    reg       previous_rise_low = 1'b1;

    // Outputs are registered, so they move only at a rising edge or at reset
    always @(posedge clk) last_edge = $realtime;
    always @(outputs) begin
        if (rst_n === 1'b1 && $realtime != last_edge) begin
            glitch_errors = glitch_errors + 1;
            if (glitch_errors < 4)
                $display("  output moved away from a clock edge at %0t", $time);
        end
    end

    always @(negedge clk) begin
        clocks = clocks + 1;

        if ((^outputs) === 1'bx) begin
            unknown_errors = unknown_errors + 1;
            if (unknown_errors < 4)
                $display("  unknown output %b at %0t", outputs, $time);
        end

        if (outputs !== expected) begin
            trace_errors = trace_errors + 1;
            if (trace_errors < 6)
                $display("  output %b, expected %b at %0t", outputs, expected, $time);
        end

        if ((ph_col + ph_ta + ph_tb) > 1)
            overlap_errors = overlap_errors + 1;

        // The gain pins move only at a row's first clock, and never in the
        // clock that starts the reset phase
        if (rst_n && gain_pins !== previous_gain) begin
            if (!(previous_busy === 1'b0 && busy === 1'b1)) begin
                gain_errors = gain_errors + 1;
                if (gain_errors < 4)
                    $display("  gain pins %b -> %b away from a row's start at %0t", previous_gain,
                             gain_pins, $time);
            end
            if (ph_rst === 1'b1) begin
                lead_errors = lead_errors + 1;
                if (lead_errors < 4)
                    $display("  gain pins %b -> %b with S_RST closing at %0t", previous_gain,
                             gain_pins, $time);
            end
        end
        previous_gain = gain_pins;

        // A source may close only after a clock with every source open
        if ((sources & ~previous_sources) != NONE && previous_sources != NONE) begin
            break_errors = break_errors + 1;
            if (break_errors < 4)
                $display("  make before break %b -> %b at %0t", previous_sources, sources, $time);
        end
        previous_sources = sources;

        // Between rows the signal-phase source of the last row stays closed
        if (sample === 1'b1) begin
            strobe_sources = sources;
            row_done = 1'b1;
        end
        if (!rst_n)
            row_done = 1'b0;
        if (rst_n && busy === 1'b0 && row_done && sources !== strobe_sources)
            held_errors = held_errors + 1;

        // Gap, signal length and the test-step handover, counted from the release of S_RST
        if (previous_rst === 1'b1 && ph_rst === 1'b0 && rst_n && busy === 1'b1) begin
            since_release = 0;
            ta_open_at = -1;
            tb_close_at = -1;
            sample_at = -1;
            row_signal = signal_length_of_row;
            row_step = step_of_row;
        end else if (since_release >= 0) begin
            since_release = since_release + 1;
        end
        if (since_release >= 0) begin
            if (ph_ta === 1'b0 && ta_open_at < 0) ta_open_at = since_release;
            if (ph_tb === 1'b1 && tb_close_at < 0) tb_close_at = since_release;
            if (sample === 1'b1 && sample_at < 0) begin
                sample_at = since_release;
                if (sample_at != row_signal + 2)
                    gap_errors = gap_errors + 1;
                if (row_step && (ta_open_at != 1 || tb_close_at != 2))
                    gap_errors = gap_errors + 1;
                if (!row_step && tb_close_at >= 0)
                    gap_errors = gap_errors + 1;
                since_release = -1;
            end
        end
        if (!rst_n)
            since_release = -1;
        previous_rst = ph_rst;

        // Row length: the busy clocks and the idle clock after them
        if (busy === 1'b1)
            busy_clocks = busy_clocks + 1;
        if (previous_busy === 1'b1 && busy === 1'b0 && rst_n) begin
            rows_seen = rows_seen + 1;
            if (length_head == length_tail || length_queue[length_head % 64] != busy_clocks + 1) begin
                length_errors = length_errors + 1;
                $display("  row of %0d clocks, expected %0d at %0t", busy_clocks + 1,
                         length_queue[length_head % 64], $time);
            end
            length_head = length_head + 1;
            last_length = busy_clocks + 1;
            busy_clocks = 0;
        end
        if (!rst_n)
            busy_clocks = 0;
        previous_busy = busy;

        // Period of the reset phase in back-to-back rows
        if (ph_rst === 1'b1 && previous_rise_low) begin
            if (last_rise_row >= 0)
                rise_period = clocks - last_rise_row;
            last_rise_row = clocks;
        end
        previous_rise_low = (ph_rst !== 1'b1);
    end

    task clear_monitors;
        begin
            trace_errors = 0;
            unknown_errors = 0;
            overlap_errors = 0;
            break_errors = 0;
            held_errors = 0;
            gap_errors = 0;
            length_errors = 0;
            glitch_errors = 0;
            gain_errors = 0;
            lead_errors = 0;
            rows_seen = 0;
            rows_pushed = 0;
        end
    endtask

    task judge_scenario(input string name, input integer rows_expected);
        begin
            check(trace_errors == 0,   {name, ": every clock matches the reference"});
            check(unknown_errors == 0, {name, ": no X or Z on any output"});
            check(overlap_errors == 0, {name, ": at most one source switch closed"});
            check(break_errors == 0,   {name, ": a clock with every source open before a source closes"});
            check(held_errors == 0,    {name, ": signal-phase switch held between rows"});
            check(gap_errors == 0,     {name, ": gap of 2 clocks and signal length"});
            check(length_errors == 0,  {name, ": row lengths"});
            check(glitch_errors == 0,  {name, ": outputs move only at clock edges"});
            check(gain_errors == 0,    {name, ": gain pins move only as a row starts"});
            check(lead_errors == 0,    {name, ": gain pins lead S_RST by a clock"});
            check(rows_seen == rows_expected, {name, ": number of rows"});
            $display("%0s: %0d rows, %0d passed, %0d failed so far", name, rows_seen, passed, failed);
            clear_monitors;
        end
    endtask

    // Drive the mode, gain and lengths of the next row while the model is idle,
    // and random values at every other clock, which the sequencer must ignore
    task set_mode(input integer mode);
        begin
            test_en = (mode != NORMAL);
            test_step = (mode == STEP);
        end
    endtask

    function automatic [1:0] gain_code(input [7:0] digit);
        case (digit)
            "1":     gain_code = GAIN_1;
            "2":     gain_code = GAIN_2;
            "8":     gain_code = GAIN_8;
            default: gain_code = GAIN_4;
        endcase
    endfunction

    task run_rows(input integer mode_count, input [8*16-1:0] modes, input [8*16-1:0] gains,
                  input [7:0] reset_length, input [7:0] signal_length);
        integer row, mode, wait_clocks;
        begin
            start = 1'b1;
            for (row = 0; row < mode_count; row = row + 1) begin
                mode = modes[8*(mode_count-1-row) +: 8] - "0";
                wait_clocks = 0;
                while (queue_head != queue_tail && wait_clocks < 1000) begin
                    test_en = $random(seed);
                    test_step = $random(seed);
                    reset_clocks = $random(seed);
                    signal_clocks = $random(seed);
                    gain = $random(seed);
                    @(negedge clk);
                    wait_clocks = wait_clocks + 1;
                end
                set_mode(mode);
                gain = gain_code(gains[8*(mode_count-1-row) +: 8]);
                reset_clocks = reset_length;
                signal_clocks = signal_length;
                @(negedge clk);
            end
            while (queue_head != queue_tail) @(negedge clk);
            start = 1'b0;
            repeat (8) @(negedge clk);
        end
    endtask

    integer clock;

    initial begin
        $timeformat(-9, 1, " ns", 1);
        $display("cds_sequencer testbench");
        rst_n = 1'b0;

        // Reset with every input driven
        repeat (3) @(negedge clk);
        check(outputs === {GAIN_4, 6'b100000}, "only S_RST closed and gain 4 during reset");
        rst_n = 1'b1;
        repeat (4) @(negedge clk);
        check(outputs === {GAIN_4, 6'b000000}, "idle after reset with every switch open at gain 4");
        judge_scenario("reset", 0);

        // Normal rows of 24 and 24 clocks, back to back
        run_rows(3, "000", "444", 8'd24, 8'd24);
        check(rise_period == 52, "reset phases 52 clocks apart");
        check(last_length == 52, "normal 24/24 row of 52 clocks");
        judge_scenario("normal 24/24", 3);

        // Normal row with a 5 us signal phase
        run_rows(1, "0", "4", 8'd24, 8'd100);
        check(last_length == 128, "normal 24/100 row of 128 clocks");
        judge_scenario("normal 24/100", 1);

        // Test rows of both lengths
        run_rows(1, "1", "4", 8'd24, 8'd24);
        check(last_length == 53, "test-step row after a normal row of 53 clocks");
        run_rows(1, "2", "4", 8'd24, 8'd24);
        check(last_length == 53, "test-zero row after a test-step row of 53 clocks");
        run_rows(1, "1", "4", 8'd24, 8'd24);
        check(last_length == 52, "test-step row after a test-zero row of 52 clocks");
        run_rows(2, "22", "44", 8'd24, 8'd100);
        check(last_length == 128, "test-zero 24/100 row after a test-zero row of 128 clocks");
        judge_scenario("test 24/24 and 24/100", 5);

        // Every change between normal, test step and test zero
        run_rows(10, "0011220210", "4444444444", 8'd24, 8'd24);
        judge_scenario("mode changes", 10);

        // Shortest and longest lengths
        run_rows(3, "012", "444", 8'd0, 8'd1);
        run_rows(2, "10", "44", 8'd255, 8'd255);
        judge_scenario("lengths 0, 1 and 255", 5);

        // Every gain, back to back
        run_rows(5, "00000", "12488", 8'd24, 8'd24);
        check(last_length == 52, "row at an unchanged gain of 52 clocks");
        run_rows(1, "0", "1", 8'd24, 8'd24);
        check(last_length == 53, "row after a gain change of 53 clocks");
        check(gain_pins === GAIN_1, "gain 1 held after the row");
        judge_scenario("every gain", 6);

        // Gain and mode changes together and apart, and the shortest rows
        run_rows(1, "1", "8", 8'd24, 8'd24);
        check(last_length == 53, "row after a mode and gain change of 53 clocks");
        run_rows(8, "21120002", "42218844", 8'd24, 8'd24);
        run_rows(6, "012012", "812481", 8'd0, 8'd0);
        judge_scenario("gain and mode changes", 15);

        // Gain asked for in the middle of a row, with idle clocks after it
        set_mode(NORMAL);
        reset_clocks = 24;
        signal_clocks = 24;
        gain = GAIN_2;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (12) @(negedge clk);
        gain = GAIN_8;
        repeat (30) @(negedge clk);
        check(busy === 1'b1 && gain_pins === GAIN_2, "gain 2 kept to the row's end after gain 8 is asked for");
        while (queue_head != queue_tail) @(negedge clk);
        repeat (3) @(negedge clk);
        check(gain_pins === GAIN_2, "gain 2 kept while idle until a row starts");
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        check(busy === 1'b1 && gain_pins === GAIN_8, "gain 8 from the next row's first clock");
        while (queue_head != queue_tail) @(negedge clk);
        repeat (4) @(negedge clk);
        judge_scenario("gain asked for in a row, rows apart", 2);

        // Gain asked for in the middle of a row, rows back to back
        gain = GAIN_4;
        start = 1'b1;
        repeat (30) @(negedge clk);
        gain = GAIN_1;
        repeat (10) @(negedge clk);
        check(busy === 1'b1 && gain_pins === GAIN_4, "gain 4 kept to the row's end after gain 1 is asked for");
        clock = 0;
        while (gain_pins !== GAIN_1 && clock < 200) begin
            clock = clock + 1;
            @(negedge clk);
        end
        start = 1'b0;
        while (queue_head != queue_tail) @(negedge clk);
        repeat (4) @(negedge clk);
        check(last_length == 53, "row at the asked gain of 53 clocks");
        judge_scenario("gain asked for in a row, rows back to back", 2);

        // Start pulses, held starts and idle gaps at random, lengths 0 to 6
        for (clock = 0; clock < 3000; clock = clock + 1) begin
            if (queue_head == queue_tail) begin
                start = $random(seed);
                set_mode({$random(seed)} % 3);
                reset_clocks = {$random(seed)} % 7;
                signal_clocks = {$random(seed)} % 7;
                gain = $random(seed);
            end else begin
                start = $random(seed);
                test_en = $random(seed);
                test_step = $random(seed);
                reset_clocks = $random(seed);
                signal_clocks = $random(seed);
                gain = $random(seed);
            end
            @(negedge clk);
        end
        start = 1'b0;
        while (queue_head != queue_tail) @(negedge clk);
        repeat (4) @(negedge clk);
        check(rows_pushed > 100, "random start: more than 100 rows");
        judge_scenario("random start, mode, gain and lengths", rows_pushed);

        // Reset in the signal phase of a test-step row at gain 8, then a normal row at gain 8
        set_mode(STEP);
        reset_clocks = 24;
        signal_clocks = 24;
        gain = GAIN_8;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        repeat (40) @(negedge clk);
        check(ph_tb === 1'b1 && gain_pins === GAIN_8, "test-step signal phase at gain 8 before the reset");
        #3 rst_n = 1'b0;
        #1 check(outputs === {GAIN_4, 6'b100000},
                 "reset opens every BP switch, closes S_RST and sets gain 4 at once");
        @(negedge clk);
        #5 rst_n = 1'b1;
        set_mode(NORMAL);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        while (queue_head != queue_tail) @(negedge clk);
        repeat (4) @(negedge clk);
        judge_scenario("reset in a row", 1);

        $display("%0d passed, %0d failed", passed, failed);
        if (failed != 0)
            $fatal(1, "cds_sequencer testbench failed");
        $finish;
    end

endmodule
