`timescale 1ns / 1ps

// Sequencer around the real-number model, self-checking

// Icarus binds the model's string parameter to a literal only, not to another parameter, so the file
// comes in as a define.
`ifndef PARAMETER_FILE
`define PARAMETER_FILE "dinsplit_model.params"
`endif

// one sequencer with its part
module ctrl_part #(
    parameter real   LOSS_A_DB  = 0.0,
    parameter real   LOSS_B_DB  = 0.0,
    parameter bit    STUCK_A    = 1'b0,
    parameter bit    STUCK_B    = 1'b0
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_en,
    input  logic       src_p3,
    input  logic [2:0] mode,
    input  real        frequency_ghz,
    input  real        tone_dbm,
    input  logic [1:0] tone_port,
    output logic [5:0] controls,
    output logic       done,
    output logic       pass,
    output logic [6:0] result
);

    logic fwd_a, rev_a, fwd_b, rev_b, sw_a, sw_b, det_hi;

    dinsplit_ctrl sequencer (.*);

    dinsplit_model #(
        .PARAMETERS (`PARAMETER_FILE),
        .LOSS_A_DB  (LOSS_A_DB),
        .LOSS_B_DB  (LOSS_B_DB),
        .STUCK_A    (STUCK_A),
        .STUCK_B    (STUCK_B)
    ) part (
        .fwd_a, .rev_a, .fwd_b, .rev_b, .sw_a, .sw_b,
        .frequency_ghz, .tone_dbm, .tone_port,
        .p2_from_p1_db (), .p1_from_p2_db (), .p3_from_p1_db (), .p1_from_p3_db (),
        .p2_from_p1_deg (), .p1_from_p2_deg (), .p3_from_p1_deg (), .p1_from_p3_deg (),
        .detector_dbm (), .det_p (), .det_n (),
        .det_hi
    );

    assign controls = {fwd_a, rev_a, fwd_b, rev_b, sw_a, sw_b};

endmodule

module ctrl_bench;

    localparam real PERIOD = 5.0;
    localparam int  PARTS = 6;
    localparam int  GOOD = 0, LOW_IN_SPEC = 1, LOW_A = 2, LOW_B = 3, STUCK_A = 4, STUCK_B = 5;

    // The low parts are 16 dB down, so the -20 dBm tone reaches P1 near -28.5 dBm at tt, below the
    // self-test window (-26 to -16 dBm), and they fail at any trip level inside it. A 10 dB loss would land
    // inside the window, where the outcome rests on the trip level. The part 3 dB down on both paths keeps
    // P1 near -15.5 dBm, above the window, and passes.
    localparam real LOW_DB = 16.0;
    localparam real IN_SPEC_DB = 3.0;

    // controls as {fwd_a, rev_a, fwd_b, rev_b, sw_a, sw_b} for mode codes 0 to 7
    logic [5:0] states [0:7] = '{6'b000000, 6'b101011, 6'b100010, 6'b001001,
                                 6'b000000, 6'b010111, 6'b010010, 6'b000101};
    logic [2:0] test_codes [0:6] = '{3'd0, 3'd1, 3'd2, 3'd3, 3'd5, 3'd6, 3'd7};

    // expected pass patterns, bit k for test state k
    localparam logic [6:0] PATTERN_P2 = 7'b0110000;
    localparam logic [6:0] PATTERN_P3 = 7'b1010000;

    // det_hi that each part gives over the seven test states, tone at P2 and at P3
    logic [6:0] results_p2 [0:PARTS-1] = '{7'b0110000, 7'b0110000, 7'b0000000, 7'b0110000, 7'b1111111, 7'b0110000};
    logic [6:0] results_p3 [0:PARTS-1] = '{7'b1010000, 7'b1010000, 7'b1010000, 7'b0000000, 7'b1010000, 7'b1111111};
    string names [0:PARTS-1] = '{"good", "low in spec", "path A low", "path B low", "path A stuck", "path B stuck"};

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       test_en = 1'b0;
    logic       src_p3 = 1'b0;
    logic [2:0] mode = 3'd0;
    real        frequency_ghz = 10.0;
    real        tone_dbm = -20.0;
    logic [1:0] tone_port = 2'd0;

    logic [PARTS-1:0][5:0] controls;
    logic [PARTS-1:0]      done;
    logic [PARTS-1:0]      pass;
    logic [PARTS-1:0][6:0] result;

    int failures = 0;

    always #(PERIOD / 2) clk = ~clk;

    // parts
    ctrl_part good (
        .*, .controls(controls[GOOD]), .done(done[GOOD]), .pass(pass[GOOD]), .result(result[GOOD]));
    ctrl_part #(.LOSS_A_DB(IN_SPEC_DB), .LOSS_B_DB(IN_SPEC_DB)) low_in_spec (
        .*, .controls(controls[LOW_IN_SPEC]), .done(done[LOW_IN_SPEC]), .pass(pass[LOW_IN_SPEC]),
        .result(result[LOW_IN_SPEC]));
    ctrl_part #(.LOSS_A_DB(LOW_DB)) low_a (
        .*, .controls(controls[LOW_A]), .done(done[LOW_A]), .pass(pass[LOW_A]), .result(result[LOW_A]));
    ctrl_part #(.LOSS_B_DB(LOW_DB)) low_b (
        .*, .controls(controls[LOW_B]), .done(done[LOW_B]), .pass(pass[LOW_B]), .result(result[LOW_B]));
    ctrl_part #(.STUCK_A(1'b1)) stuck_a (
        .*, .controls(controls[STUCK_A]), .done(done[STUCK_A]), .pass(pass[STUCK_A]), .result(result[STUCK_A]));
    ctrl_part #(.STUCK_B(1'b1)) stuck_b (
        .*, .controls(controls[STUCK_B]), .done(done[STUCK_B]), .pass(pass[STUCK_B]), .result(result[STUCK_B]));

    task automatic fail(input string what);
        failures++;
        $display("ctrl_bench: %0t: %s", $realtime, what);
    endtask

    // Glitch watch on the good part's outputs: a bit may change only in the time step of a rising edge,
    // and at most once in it.
    logic [14:0] watched;
    bit          watching = 1'b0;
    realtime     last_edge = -1.0;
    int          changes [0:14];

    assign watched = {controls[GOOD], done[GOOD], pass[GOOD], result[GOOD]};

    function automatic string output_name(input int index);
        string control_names [0:5] = '{"sw_b", "sw_a", "rev_b", "fwd_b", "rev_a", "fwd_a"};
        if (index >= 9)
            return control_names[index - 9];
        if (index >= 7)
            return (index == 8) ? "done" : "pass";
        return $sformatf("result[%0d]", index);
    endfunction

    always @(posedge clk) begin
        last_edge = $realtime;
        for (int index = 0; index < 15; index++)
            changes[index] = 0;
    end

    for (genvar index = 0; index < 15; index++) begin : watch
        always @(watched[index]) begin
            if (watching) begin
                changes[index] = changes[index] + 1;
                if ($realtime != last_edge)
                    fail({output_name(index), " changed between clock edges"});
                else if (changes[index] > 1)
                    fail({output_name(index), " changed twice on one edge"});
            end
        end
    end

    // Every task starts and ends just after a falling edge, where the bench drives its inputs.
    task automatic expect_decoded(input string where);
        if (controls[GOOD] !== states[mode] || done[GOOD] !== 1'b0 || pass[GOOD] !== 1'b0
                || result[GOOD] !== 7'd0)
            fail($sformatf("%s: mode %0d gives controls %b done %b pass %b result %b, controls %b expected",
                           where, mode, controls[GOOD], done[GOOD], pass[GOOD], result[GOOD], states[mode]));
    endtask

    task automatic apply_mode(input logic [2:0] code);
        mode = code;
        @(negedge clk);
        expect_decoded("decode");
    endtask

    // test_en high for a number of edges; the controls and done are checked after each
    task automatic run_test(input int edges);
        test_en = 1'b1;
        for (int edge_index = 0; edge_index < edges; edge_index++) begin
            logic [5:0] expected;
            @(negedge clk);
            expected = (edge_index < 14) ? states[test_codes[edge_index / 2]] : 6'b000000;
            if (controls[GOOD] !== expected || done[GOOD] !== (edge_index >= 14))
                fail($sformatf("self-test edge %0d: controls %b done %b, controls %b done %b expected",
                               edge_index, controls[GOOD], done[GOOD], expected, edge_index >= 14));
        end
        test_en = 1'b0;
        @(negedge clk);
        expect_decoded("after the self-test");
    endtask

    task automatic self_test(input logic [1:0] port, input logic from_p3);
        tone_port = port;
        src_p3 = from_p3;
        test_en = 1'b1;
        repeat (15) @(negedge clk);
        for (int part = 0; part < PARTS; part++) begin
            logic [6:0] expected;
            logic       expected_pass;
            expected = (port == 2'd3) ? results_p3[part] : results_p2[part];
            expected_pass = expected == (from_p3 ? PATTERN_P3 : PATTERN_P2);
            if (done[part] !== 1'b1 || result[part] !== expected || pass[part] !== expected_pass)
                fail($sformatf("%s part, tone at P%0d, src_p3 %b: done %b result %b pass %b, result %b pass %b expected",
                               names[part], port, from_p3, done[part], result[part], pass[part],
                               expected, expected_pass));
        end
        test_en = 1'b0;
        tone_port = 2'd0;
        src_p3 = 1'b0;
        @(negedge clk);
        expect_decoded("after the self-test");
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        repeat (2) @(negedge clk);
        rst_n = 1'b1;
        watching = 1'b1;

        // every code, and every change from one code to another
        for (int from = 0; from < 8; from++)
            for (int to = 0; to < 8; to++) begin
                apply_mode(from);
                apply_mode(to);
            end

        // several changes between two edges; the last one counts
        for (int code = 0; code < 8; code++) begin
            mode = code;
            #1.0 mode = ~code;
            #0.5 mode = code + 3'd3;
            @(negedge clk);
            expect_decoded("mode changed between edges");
        end

        // a test_en pulse that no edge sees
        for (int code = 0; code < 8; code++) begin
            mode = code;
            test_en = 1'b1;
            #1.0 test_en = 1'b0;
            @(negedge clk);
            expect_decoded("test_en pulse between edges");
        end

        // self-test steps, cut short and whole, from a decoded state
        mode = 3'd5;
        @(negedge clk);
        run_test(1);
        run_test(3);
        mode = 3'd1;
        run_test(16);

        // both self-tests, and the P3 tone against the P2 pattern
        self_test(2'd2, 1'b0);
        self_test(2'd3, 1'b1);
        self_test(2'd3, 1'b0);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
