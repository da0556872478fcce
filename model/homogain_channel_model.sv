// homogain channel real-number model

`timescale 1ns / 1ps

module homogain_channel_model #(
    // capacitors and OTA, from operating-point and AC block runs
    // Each mode has its own selected Cf and its own rest of the summing node
    // (Cp: the OTA's input, the switches and the parked groups' junctions).
    parameter real CS_F = 1.0e-12,
    parameter real CF_G1_F = 1.0e-12,
    parameter real CF_G2_F = 0.5e-12,
    parameter real CF_G4_F = 0.25e-12,
    parameter real CF_G8_F = 0.125e-12,
    parameter real CP_G1_F = 0.1e-12,
    parameter real CP_G2_F = 0.1e-12,
    parameter real CP_G4_F = 0.1e-12,
    parameter real CP_G8_F = 0.1e-12,
    parameter real A_OTA = 1.0e6,

    // settling at gain 4, from a short step; the same step measures the
    // booster doublet's residue after 8 time constants (doublet_uv in the
    // bench's model_parameters.json), which the datasheet's model table shows
    // far inside the 0.1 % band at every corner, so the model carries no doublet
    parameter real TAU_S = 60.0e-9,
    parameter real SLEW_V_PER_S = 20.0e6,

    // charge that S_RST leaves on the summing node as it opens, from the
    // gain-4 zero row (its output offset times the gain-4 Cf); the OTA's own
    // offset is cancelled to Vos / (A beta), far below it
    parameter real QOS_C = 0.0,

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
    input  wire gain1,
    input  wire gain0,
    input  real col,
    input  real vta,
    input  real vtb,
    input  real vref,
    output real vout
);

    // Feedback factor of each mode, beta = Cf / (Cs + Cf + Cp)
    localparam real BETA_G1 = CF_G1_F / (CS_F + CF_G1_F + CP_G1_F);
    localparam real BETA_G2 = CF_G2_F / (CS_F + CF_G2_F + CP_G2_F);
    localparam real BETA_G4 = CF_G4_F / (CS_F + CF_G4_F + CP_G4_F);
    localparam real BETA_G8 = CF_G8_F / (CS_F + CF_G8_F + CP_G8_F);

    localparam real STEP_S = STEP_NS * 1.0e-9;

    // Mode of the gain pins (code gain1 gain0 = 00, 01, 10, 11 for 1, 2, 4, 8)
    real cf;
    real beta;
    real gain;
    real vos;
    real tau;
    real linear_error_v;
    real decay;

    always @* begin
        case ({gain1, gain0})
            2'b00: begin cf = CF_G1_F; beta = BETA_G1; end
            2'b01: begin cf = CF_G2_F; beta = BETA_G2; end
            2'b10: begin cf = CF_G4_F; beta = BETA_G4; end
            default: begin cf = CF_G8_F; beta = BETA_G8; end
        endcase

        // G = (Cs/Cf) / (1 + 1/(A beta))
        gain = (CS_F / cf) / (1.0 + 1.0 / (A_OTA * beta));

        // Output offset, the residual charge on the selected Cf
        vos = QOS_C / cf;

        // The loop's time constant scales as 1/beta from the gain-4 step
        tau = TAU_S * BETA_G4 / beta;

        // Below this error the loop is linear: the slew rate equals err / tau there
        linear_error_v = SLEW_V_PER_S * tau;
        decay = $exp(-STEP_S / tau);
    end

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

        // Reset phase: VREF, with the OTA's own offset, which shows only here
        // and which the next stage never samples, left out
        // Signal phase: VREF + Qos/Cf + G (BP at reset - BP now)
        if (ph_rst)
            target = vref;
        else
            target = vref + vos + gain * (bp_reset - bp) + row_noise;
        if (target > VOUT_MAX_V)
            target = VOUT_MAX_V;
        if (target < VOUT_MIN_V)
            target = VOUT_MIN_V;

        // Slew, then settle with the loop's time constant
        error_v = target - vout;
        if (error_v > linear_error_v)
            vout = vout + SLEW_V_PER_S * STEP_S;
        else if (error_v < -linear_error_v)
            vout = vout - SLEW_V_PER_S * STEP_S;
        else
            vout = target - error_v * decay;
    end

endmodule
