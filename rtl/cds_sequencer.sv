// CDS row sequencer

`timescale 1ns / 1ps

module cds_sequencer (
    input  wire       clk,
    input  wire       rst_n,
    input  wire       start,
    input  wire       test_en,
    input  wire       test_step,
    input  wire [7:0] reset_clocks,
    input  wire [7:0] signal_clocks,
    input  wire [1:0] gain,
    output reg        ph_rst,
    output reg        ph_col,
    output reg        ph_ta,
    output reg        ph_tb,
    output reg        sample,
    output reg        busy,
    output reg        gain1,
    output reg        gain0
);

    // Row states
    localparam [2:0] IDLE     = 3'd0;
    localparam [2:0] BREAK    = 3'd1;
    localparam [2:0] RESET    = 3'd2;
    localparam [2:0] RELEASE  = 3'd3;
    localparam [2:0] TRANSFER = 3'd4;
    localparam [2:0] SIGNAL   = 3'd5;
    localparam [2:0] SAMPLE   = 3'd6;

    // Source switches onto BP, as {ph_col, ph_ta, ph_tb}
    localparam [2:0] NONE    = 3'b000;
    localparam [2:0] SRC_COL = 3'b100;
    localparam [2:0] SRC_TA  = 3'b010;
    localparam [2:0] SRC_TB  = 3'b001;

    // Gain code of the specification's mode, gain 4
    localparam [1:0] GAIN_4  = 2'b10;

    reg [2:0] state;
    reg [7:0] count;
    reg       row_test;
    reg       row_step;
    reg [7:0] row_reset;
    reg [7:0] row_signal;

    reg [2:0] state_next;
    reg [7:0] count_next;
    reg       test_next;
    reg       step_next;
    reg [7:0] reset_next;
    reg [7:0] signal_next;
    reg [1:0] gain_next;
    reg [2:0] source_next;
    reg [2:0] reset_source;
    reg [2:0] signal_source;

    // Next state and next outputs
    always @* begin
        state_next  = state;
        count_next  = count;
        test_next   = row_test;
        step_next   = row_step;
        reset_next  = row_reset;
        signal_next = row_signal;
        gain_next   = {gain1, gain0};

        // Take mode, lengths and gain once, when the row starts (a length of 0 counts as 1)
        if (state == IDLE && start) begin
            test_next   = test_en;
            step_next   = test_step;
            reset_next  = (reset_clocks == 8'd0) ? 8'd1 : reset_clocks;
            signal_next = (signal_clocks == 8'd0) ? 8'd1 : signal_clocks;
            gain_next   = gain;
        end

        reset_source  = test_next ? SRC_TA : SRC_COL;
        signal_source = test_next ? (step_next ? SRC_TB : SRC_TA) : SRC_COL;

        // A row starts at an idle clock edge that sees start high, so a held
        // start runs rows back to back with one idle clock between them
        case (state)
            IDLE:
                if (start) begin
                    // Spend one clock with S_RST open before the reset phase when
                    // a held switch other than the reset source must open, or when
                    // the gain changes. The gain pins then lead S_RST by a clock,
                    // so the selection switches move before the reset phase, which
                    // resets their charge.
                    if (({ph_col, ph_ta, ph_tb} != NONE &&
                         {ph_col, ph_ta, ph_tb} != reset_source) ||
                        gain_next != {gain1, gain0}) begin
                        state_next = BREAK;
                    end else begin
                        state_next = RESET;
                        count_next = reset_next - 8'd1;
                    end
                end
            BREAK: begin
                state_next = RESET;
                count_next = row_reset - 8'd1;
            end
            RESET:
                if (count == 8'd0)
                    state_next = RELEASE;
                else
                    count_next = count - 8'd1;
            RELEASE:
                state_next = TRANSFER;
            TRANSFER: begin
                state_next = SIGNAL;
                count_next = row_signal - 8'd1;
            end
            SIGNAL:
                if (count == 8'd0)
                    state_next = SAMPLE;
                else
                    count_next = count - 8'd1;
            SAMPLE:
                state_next = IDLE;
            default:
                state_next = IDLE;
        endcase

        // Decode the switches of the next clock
        case (state_next)
            IDLE:     source_next = {ph_col, ph_ta, ph_tb};
            // The clock before the reset phase keeps only the reset source
            BREAK:    source_next = ({ph_col, ph_ta, ph_tb} == reset_source) ? reset_source : NONE;
            RESET:    source_next = reset_source;
            RELEASE:  source_next = reset_source;
            // In a test-step row S_TA opens one clock before S_TB closes
            TRANSFER: source_next = (test_next && step_next) ? NONE : reset_source;
            default:  source_next = signal_source;
        endcase
    end

    // Registers and registered outputs
    always @(posedge clk or negedge rst_n) begin
        // Reset opens every switch
        if (!rst_n) begin
            state      <= IDLE;
            count      <= 8'd0;
            row_test   <= 1'b0;
            row_step   <= 1'b0;
            row_reset  <= 8'd1;
            row_signal <= 8'd1;
            // Hold the amplifier in unity feedback while in reset, so VOUT
            // rests at its reset level at power-up. Every BP source opens.
            ph_rst     <= 1'b1;
            ph_col     <= 1'b0;
            ph_ta      <= 1'b0;
            ph_tb      <= 1'b0;
            sample     <= 1'b0;
            busy       <= 1'b0;
            {gain1, gain0} <= GAIN_4;
        end else begin
            state      <= state_next;
            count      <= count_next;
            row_test   <= test_next;
            row_step   <= step_next;
            row_reset  <= reset_next;
            row_signal <= signal_next;
            ph_rst     <= (state_next == RESET);
            {ph_col, ph_ta, ph_tb} <= source_next;
            sample     <= (state_next == SAMPLE);
            busy       <= (state_next != IDLE);
            {gain1, gain0} <= gain_next;
        end
    end

endmodule
