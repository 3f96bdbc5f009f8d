`timescale 1ns / 1ps

// Reset test of the sequencer, counting unknown output bits on every clock from the first one
module ctrl_reset;

    localparam real PERIOD = 5.0;
    localparam int  RESET_CYCLES = 8;

    logic       clk;
    logic       rst_n;
    logic       test_en;
    logic       src_p3;
    logic [2:0] mode;
    logic       det_hi;
    logic       fwd_a, rev_a, fwd_b, rev_b, sw_a, sw_b, done, pass;
    logic [6:0] result;

    logic [14:0] outputs;
    bit          checking = 1'b0;
    int          unknown_outputs = 0;
    int          seed = 7;

    dinsplit_ctrl sequencer (.*);

    assign outputs = {fwd_a, rev_a, fwd_b, rev_b, sw_a, sw_b, done, pass, result};

    // one of 0, 1 and x
    function automatic logic any_level();
        int draw;
        draw = $urandom(seed) % 3;
        seed = seed + 1;
        return (draw == 2) ? 1'bx : draw[0];
    endfunction

    function automatic logic known_level();
        int draw;
        draw = $urandom(seed);
        seed = seed + 1;
        return draw[0];
    endfunction

    // every output bit, sampled at each rising edge before it acts
    always @(posedge clk) begin
        if (checking) begin
            for (int index = 0; index < 15; index++)
                if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1)
                    unknown_outputs++;
        end
    end

    initial begin
        rst_n = 1'b0;

        // inputs unknown, clock included
        #(2 * PERIOD);

        // clock running, every other input 0, 1 or x each half period
        clk = 1'b0;
        for (int half = 0; half < 2 * RESET_CYCLES; half++) begin
            test_en = any_level();
            src_p3 = any_level();
            mode = {any_level(), any_level(), any_level()};
            det_hi = any_level();
            #(PERIOD / 2) clk = ~clk;
            if (half == 1)
                checking = 1'b1;
        end

        // released away from the edge with known inputs
        test_en = 1'b0;
        src_p3 = 1'b0;
        mode = 3'd0;
        det_hi = 1'b0;
        #(PERIOD / 4) rst_n = 1'b1;
        #(PERIOD / 4);

        // decoding, a whole self-test and back; inputs move after the falling edge
        for (int cycle = 0; cycle < 48; cycle++) begin
            clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
            mode = {known_level(), known_level(), known_level()};
            det_hi = known_level();
            test_en = (cycle >= 8 && cycle < 28) || cycle >= 40;
            src_p3 = cycle >= 16;
            #(PERIOD / 2);
        end
        clk = 1'b1;
        #(PERIOD / 2);

        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
