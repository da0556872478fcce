// homogain channel real-number model

`timescale 1ns / 1ps

module homogain_channel_model #(
    // capacitors and OTA, from operating-point and AC block runs
    parameter real CS_F = 1.0e-12,
    parameter real CF_F = 0.25e-12,
    parameter real CP_F = 0.1e-12,
    parameter real A_OTA = 1.0e6,

    // settling, from a short step; the same step measures the booster
    // doublet's residue after 8 time constants (doublet_uv in the bench's
    // model_parameters.json), which the datasheet's model table shows far
    // inside the 0.1 % band at every corner, so the model carries no doublet
    parameter real TAU_S = 60.0e-9,
    parameter real SLEW_V_PER_S = 20.0e6,

    // output offset of a row with no signal, from the zero row
    parameter real VOS_V = 0.0,

    // output noise of the two samples, rms (0 where the model is compared with
    // transistors, which are silent in transient)
    parameter real NOISE_V = 0.0,
    parameter integer SEED = 1,

    // output range
    parameter real VOUT_MIN_V = 0.0,
    parameter real VOUT_MAX_V = 3.3,

    // time step of the output law
    parameter real STEP_NS = 1.0
) (
    input  wire ph_rst,
    input  wire ph_col,
    input  wire ph_ta,
    input  wire ph_tb,
    input  real col,
    input  real vta,
    input  real vtb,
    input  real vref,
    output real vout
);

    // Closed-loop gain
    // G = (Cs/Cf) / (1 + 1/(A beta)), beta = Cf / (Cs + Cf + Cp)
    localparam real BETA = CF_F / (CS_F + CF_F + CP_F);
    localparam real GAIN = (CS_F / CF_F) / (1.0 + 1.0 / (A_OTA * BETA));

    // Below this error the loop is linear: the slew rate equals err / tau there
    localparam real LINEAR_ERROR_V = SLEW_V_PER_S * TAU_S;
    localparam real STEP_S = STEP_NS * 1.0e-9;
    localparam real DECAY = $exp(-STEP_S / TAU_S);

    real bp = 0.0;
    real bp_reset = 0.0;
    real row_noise = 0.0;
    real target;
    real error_v;
    integer seed = SEED;

    initial vout = 0.0;

    // Take the reset sample and the row's noise when S_RST opens
    always @(negedge ph_rst) begin
        bp_reset = bp;
        row_noise = NOISE_V * $dist_normal(seed, 0, 1000000) / 1.0e6;
    end

    always #(STEP_NS) begin
        // Follow the closed source on BP, or hold its charge when none is
        if (ph_col)
            bp = col;
        else if (ph_ta)
            bp = vta;
        else if (ph_tb)
            bp = vtb;

        // Reset phase: unity feedback at VREF + Vos
        // Signal phase: VREF + Vos + G (BP at reset - BP now)
        if (ph_rst)
            target = vref + VOS_V;
        else
            target = vref + VOS_V + GAIN * (bp_reset - bp) + row_noise;
        if (target > VOUT_MAX_V)
            target = VOUT_MAX_V;
        if (target < VOUT_MIN_V)
            target = VOUT_MIN_V;

        // Slew, then settle with the loop's time constant
        error_v = target - vout;
        if (error_v > LINEAR_ERROR_V)
            vout = vout + SLEW_V_PER_S * STEP_S;
        else if (error_v < -LINEAR_ERROR_V)
            vout = vout - SLEW_V_PER_S * STEP_S;
        else
            vout = target - error_v * DECAY;
    end

endmodule
