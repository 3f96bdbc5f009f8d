`timescale 1ns / 1ps

// Gain and phase of the model in every state but off, one line a state and frequency
module model_bench;
    localparam int CODES = 6;

    logic       fwd_a, rev_a, fwd_b, rev_b, sw_a, sw_b;
    real        frequency_ghz = 10.0;
    real        tone_dbm = -40.0;
    logic [1:0] tone_port = 2'd1;
    real        p2_from_p1_db, p1_from_p2_db, p3_from_p1_db, p1_from_p3_db;
    real        p2_from_p1_deg, p1_from_p2_deg, p3_from_p1_deg, p1_from_p3_deg;
    real        detector_dbm, det_p, det_n;
    logic       det_hi;

    string parameters;
    string output_name;

    dinsplit_model #(.PARAMETERS("dinsplit_model.params")) model (.*);

    // controls as {fwd_a, rev_a, fwd_b, rev_b, sw_a, sw_b} for mode codes 1, 2, 3, 5, 6, 7
    logic [5:0] words [0:CODES-1] = '{6'b101011, 6'b100010, 6'b001001, 6'b010111, 6'b010010, 6'b000101};

    initial begin
        integer file;
        real    low, high;
        if (!$value$plusargs("out=%s", output_name))
            output_name = "model_gain.data";
        if (!$value$plusargs("low_ghz=%f", low))
            low = 10.0;
        if (!$value$plusargs("high_ghz=%f", high))
            high = low;
        void'($value$plusargs("tone_dbm=%f", tone_dbm));
        file = $fopen(output_name, "w");
        $fwrite(file, "word frequency_ghz p2_from_p1_db p2_from_p1_deg p1_from_p2_db p1_from_p2_deg");
        $fwrite(file, " p3_from_p1_db p3_from_p1_deg p1_from_p3_db p1_from_p3_deg\n");
        #1;
        for (int code = 0; code < CODES; code++) begin
            for (real frequency = low; frequency <= high + 1e-9; frequency += 1.0) begin
                {fwd_a, rev_a, fwd_b, rev_b, sw_a, sw_b} = words[code];
                frequency_ghz = frequency;
                #1;
                $fwrite(file, "%0d %g %.6f %.4f %.6f %.4f %.6f %.4f %.6f %.4f\n", words[code], frequency,
                        p2_from_p1_db, p2_from_p1_deg, p1_from_p2_db, p1_from_p2_deg,
                        p3_from_p1_db, p3_from_p1_deg, p1_from_p3_db, p1_from_p3_deg);
            end
        end
        $fclose(file);
        $finish;
    end
endmodule
