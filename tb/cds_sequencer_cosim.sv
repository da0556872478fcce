// CDS sequencer for ngspice co-simulation

// ngspice maps the first node of each bridge vector to the vector's MSB, so the
// concatenations below list the pins in the order of the d_cosim instance.
// A 1 ps unit lets the bench clock edges reach the logic without rounding.
`timescale 1ps / 1ps

module cds_sequencer_cosim (
    input  wire [22:0] from_spice,
    output wire [7:0]  to_spice
);

    wire       clk;
    wire       rst_n;
    wire       start;
    wire       test_en;
    wire       test_step;
    wire [7:0] reset_clocks;
    wire [7:0] signal_clocks;
    wire [1:0] gain;
    wire       ph_rst, ph_col, ph_ta, ph_tb, sample, busy, gain1, gain0;

    assign {clk, rst_n, start, test_en, test_step, reset_clocks, signal_clocks, gain} = from_spice;
    assign to_spice = {ph_rst, ph_col, ph_ta, ph_tb, sample, busy, gain1, gain0};

    cds_sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .start(start),
        .test_en(test_en), .test_step(test_step),
        .reset_clocks(reset_clocks), .signal_clocks(signal_clocks), .gain(gain),
        .ph_rst(ph_rst), .ph_col(ph_col), .ph_ta(ph_ta), .ph_tb(ph_tb),
        .sample(sample), .busy(busy), .gain1(gain1), .gain0(gain0)
    );

endmodule
