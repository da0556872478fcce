// Channel model driven by recorded pins

`timescale 1ns / 1ps

module model_replay;

    parameter real CS_F = 1.0e-12;
    parameter real CF_G1_F = 1.0e-12;
    parameter real CF_G2_F = 0.5e-12;
    parameter real CF_G4_F = 0.25e-12;
    parameter real CF_G8_F = 0.125e-12;
    parameter real CP_G1_F = 0.1e-12;
    parameter real CP_G2_F = 0.1e-12;
    parameter real CP_G4_F = 0.1e-12;
    parameter real CP_G8_F = 0.1e-12;
    parameter real A_OTA = 1.0e6;
    parameter real TAU_S = 60.0e-9;
    parameter real SLEW_V_PER_S = 20.0e6;
    parameter real QOS_C = 0.0;
    parameter real NOISE_V = 0.0;
    parameter integer SEED = 1;
    parameter real VOUT_MIN_V = 0.0;
    parameter real VOUT_MAX_V = 3.3;

    // Event codes of the stimulus file
    localparam integer COL = 0;
    localparam integer VREF = 1;
    localparam integer VTA = 2;
    localparam integer VTB = 3;
    localparam integer PH_RST = 4;
    localparam integer PH_COL = 5;
    localparam integer PH_TA = 6;
    localparam integer PH_TB = 7;
    localparam integer PROBE = 8;
    localparam integer GAIN1 = 9;
    localparam integer GAIN0 = 10;

    reg ph_rst = 1'b0;
    reg ph_col = 1'b0;
    reg ph_ta = 1'b0;
    reg ph_tb = 1'b0;
    reg gain1 = 1'bx;
    reg gain0 = 1'bx;
    real col = 0.0;
    real vta = 0.0;
    real vtb = 0.0;
    real vref = 0.0;
    real vout;

    homogain_channel_model #(
        .CS_F(CS_F),
        .CF_G1_F(CF_G1_F), .CF_G2_F(CF_G2_F), .CF_G4_F(CF_G4_F), .CF_G8_F(CF_G8_F),
        .CP_G1_F(CP_G1_F), .CP_G2_F(CP_G2_F), .CP_G4_F(CP_G4_F), .CP_G8_F(CP_G8_F),
        .A_OTA(A_OTA), .TAU_S(TAU_S), .SLEW_V_PER_S(SLEW_V_PER_S), .QOS_C(QOS_C),
        .NOISE_V(NOISE_V), .SEED(SEED),
        .VOUT_MIN_V(VOUT_MIN_V), .VOUT_MAX_V(VOUT_MAX_V)
    ) channel (
        .ph_rst(ph_rst), .ph_col(ph_col), .ph_ta(ph_ta), .ph_tb(ph_tb),
        .gain1(gain1), .gain0(gain0),
        .col(col), .vta(vta), .vtb(vtb), .vref(vref), .vout(vout)
    );

    integer stimulus;
    integer results;
    integer fields;
    integer code;
    integer events = 0;
    integer probes = 0;
    real at_ns;
    real value;
    string stimulus_name;
    string results_name;

    initial begin
        // Open the files named on the command line
        if (!$value$plusargs("stimulus=%s", stimulus_name) || !$value$plusargs("results=%s", results_name)) begin
            $display("model_replay: give +stimulus=FILE and +results=FILE");
            $fatal(1);
        end
        stimulus = $fopen(stimulus_name, "r");
        results = $fopen(results_name, "w");
        if (stimulus == 0 || results == 0) begin
            $display("model_replay: cannot open %0s or %0s", stimulus_name, results_name);
            $fatal(1);
        end

        // Apply each event at its time, and write the output at each probe
        while (!$feof(stimulus)) begin
            fields = $fscanf(stimulus, "%f %d %f\n", at_ns, code, value);
            if (fields != 3) begin
                $display("model_replay: unreadable line after %0d events", events);
                $fatal(1);
            end
            // Times are whole picoseconds, so an event never lies before the current time
            if (at_ns < $realtime - 0.0005) begin
                $display("model_replay: event %0d at %f ns is out of order", events + 1, at_ns);
                $fatal(1);
            end
            if (at_ns > $realtime)
                #(at_ns - $realtime);
            case (code)
                COL:    col = value;
                VREF:   vref = value;
                VTA:    vta = value;
                VTB:    vtb = value;
                PH_RST: ph_rst = (value != 0.0);
                PH_COL: ph_col = (value != 0.0);
                PH_TA:  ph_ta = (value != 0.0);
                PH_TB:  ph_tb = (value != 0.0);
                GAIN1:  gain1 = (value != 0.0);
                GAIN0:  gain0 = (value != 0.0);
                PROBE: begin
                    // Refuse a probe before both gain pins are set, because the
                    // model takes an unknown code as gain 8. Icarus's
                    // $isunknown reads known bits as unknown, so the check uses XOR.
                    if (^{gain1, gain0} === 1'bx) begin
                        $display("model_replay: probe at %f ns with a gain pin unset", at_ns);
                        $fatal(1);
                    end
                    $fdisplay(results, "%.6f %.9f", $realtime, vout);
                    probes = probes + 1;
                end
                default: begin
                    $display("model_replay: unknown event code %0d", code);
                    $fatal(1);
                end
            endcase
            events = events + 1;
        end
        $fclose(results);
        $display("model_replay: %0d events, %0d probes", events, probes);
        $finish;
    end

endmodule
