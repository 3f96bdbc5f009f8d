`timescale 1ns / 1ps

// Mode decoder and self-test sequencer of the Dinsplit divider and combiner.
// While test_en is low we decode mode into the six path controls and register them, so they never glitch.
// While test_en is high we step through the seven states for two clocks each, store det_hi for each state in
// result, then return to OFF and raise done, with pass set when result matches the pattern for the tone's port.
module dinsplit_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       src_p3,
    input  logic [2:0] mode,
    input  logic       det_hi,
    output logic       fwd_a,
    output logic       rev_a,
    output logic       fwd_b,
    output logic       rev_b,
    output logic       sw_a,
    output logic       sw_b,
    output logic       done,
    output logic       pass,
    output logic [6:0] result
);

    localparam logic [6:0] EXPECTED_P2 = 7'b0110000;
    localparam logic [6:0] EXPECTED_P3 = 7'b1010000;
    localparam logic [3:0] LAST_STEP = 4'd13;

    // Controls as {fwd_a, rev_a, fwd_b, rev_b, sw_a, sw_b}. Bit 2 of the code combines, bits 1:0 pick
    // off, dual, P2 only or P3 only.
    function automatic logic [5:0] decode(input logic [2:0] code);
        logic combine;
        logic path_a;
        logic path_b;
        combine = code[2];
        path_a  = (code[1:0] == 2'd1) || (code[1:0] == 2'd2);
        path_b  = (code[1:0] == 2'd1) || (code[1:0] == 2'd3);
        decode  = {path_a & ~combine, path_a & combine, path_b & ~combine, path_b & combine, path_a, path_b};
    endfunction

    // Test state k runs mode code k, skipping the second OFF code
    function automatic logic [2:0] test_mode(input logic [2:0] state);
        test_mode = (state < 3'd4) ? state : state + 3'd1;
    endfunction

    logic [5:0] controls;
    logic       running;
    logic [3:0] step;
    logic [3:0] next_step;

    assign {fwd_a, rev_a, fwd_b, rev_b, sw_a, sw_b} = controls;
    assign next_step = step + 4'd1;

    // Edge 0 is the first rising edge that sees test_en high. State k is applied at edge 2k, and det_hi is
    // stored for it at edge 2k + 2, the same edge that applies state k + 1. That gives the detector two full
    // clocks to settle, and the sample is taken before the new controls reach it. Edge 14 stores result[6],
    // returns the controls to OFF and sets done and pass.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            controls <= '0;
            running  <= 1'b0;
            step     <= '0;
            done     <= 1'b0;
            pass     <= 1'b0;
            result   <= '0;
        end else if (!test_en) begin
            controls <= decode(mode);
            running  <= 1'b0;
            step     <= '0;
            done     <= 1'b0;
            pass     <= 1'b0;
            result   <= '0;
        end else if (!running && !done) begin
            controls <= decode(test_mode(3'd0));
            running  <= 1'b1;
            step     <= '0;
        end else if (running) begin
            if (step[0])
                result[step[3:1]] <= det_hi;

            if (step == LAST_STEP) begin
                controls <= '0;
                running  <= 1'b0;
                done     <= 1'b1;
                pass     <= {det_hi, result[5:0]} == (src_p3 ? EXPECTED_P3 : EXPECTED_P2);
            end else begin
                controls <= decode(test_mode(next_step[3:1]));
                step     <= next_step;
            end
        end
    end

endmodule

// Co-simulation view with one input and one output vector, so the bit order on the d_cosim lists is
// set by the vectors and not by the order of the ports. ngspice runs it in Icarus.
// The shim maps the first node of each d_cosim list to the most significant bit.
module dinsplit_ctrl_cosim (
    input  logic [7:0]  inputs,
    output logic [14:0] outputs
);

    dinsplit_ctrl logic_core (
        .clk     (inputs[7]),
        .rst_n   (inputs[6]),
        .test_en (inputs[5]),
        .src_p3  (inputs[4]),
        .mode    (inputs[3:1]),
        .det_hi  (inputs[0]),
        .fwd_a   (outputs[14]),
        .rev_a   (outputs[13]),
        .fwd_b   (outputs[12]),
        .rev_b   (outputs[11]),
        .sw_a    (outputs[10]),
        .sw_b    (outputs[9]),
        .done    (outputs[8]),
        .pass    (outputs[7]),
        .result  (outputs[6:0])
    );

endmodule
