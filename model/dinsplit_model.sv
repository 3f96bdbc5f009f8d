`timescale 1ns / 1ps

// Real-number model of the Dinsplit divider and combiner at one corner: the gain and phase of both paths in
// both directions, and the detector's outputs. Each path is a two-section distributed amplifier, so a path's
// transfer is the sum over its sections of (2 / Z0) Zc_k y_k Zp_k, where Zc_k is the common line's transfer
// impedance from tap k to P1, y_k the section's transadmittance, and Zp_k the path line's transfer impedance from
// tap k to its port through the switch. We load each line's open-tap impedance matrix with the sections' tap
// admittances and the switch, so the image impedance, cut-off and loss of the lines come out of one solve. Every
// block figure is read from the parameter file that model/parameters.py writes from block runs at the corner.
module dinsplit_model #(
    parameter string PARAMETERS = "dinsplit_model.params",
    // a faulty part for the tester's testbench: a path low by this much, or its combiner cascodes and switch stuck on
    parameter real   LOSS_A_DB  = 0.0,
    parameter real   LOSS_B_DB  = 0.0,
    parameter bit    STUCK_A    = 1'b0,
    parameter bit    STUCK_B    = 1'b0
) (
    input  logic       fwd_a,
    input  logic       rev_a,
    input  logic       fwd_b,
    input  logic       rev_b,
    input  logic       sw_a,
    input  logic       sw_b,
    input  real        frequency_ghz,
    input  real        tone_dbm,
    input  logic [1:0] tone_port,
    output real        p2_from_p1_db,
    output real        p1_from_p2_db,
    output real        p3_from_p1_db,
    output real        p1_from_p3_db,
    output real        p2_from_p1_deg,
    output real        p1_from_p2_deg,
    output real        p3_from_p1_deg,
    output real        p1_from_p3_deg,
    output real        detector_dbm,
    output real        det_p,
    output real        det_n,
    output logic       det_hi
);

    localparam int FREQUENCIES = 15;       // 2 to 16 GHz in 1 GHz steps
    localparam int LEVELS = 10;            // detector table, -30 to -3 dBm in 3 dB steps
    localparam real Z0 = 50.0;
    localparam real PI = 3.14159265358979;
    localparam int FORWARD = 0, REVERSE = 1, OFF = 2;
    localparam int SWITCH_ON = 0, SWITCH_OFF = 1;

    // block tables, real and imaginary parts
    real ycc_re [0:2][0:FREQUENCIES-1], ycc_im [0:2][0:FREQUENCIES-1];
    real ypp_re [0:2][0:FREQUENCIES-1], ypp_im [0:2][0:FREQUENCIES-1];
    real ypc_re [0:2][0:FREQUENCIES-1], ypc_im [0:2][0:FREQUENCIES-1];
    real ycp_re [0:2][0:FREQUENCIES-1], ycp_im [0:2][0:FREQUENCIES-1];
    real yline_re [0:1][0:FREQUENCIES-1], yline_im [0:1][0:FREQUENCIES-1];
    real transfer_re [0:1][0:FREQUENCIES-1], transfer_im [0:1][0:FREQUENCIES-1];
    // common line: port 0 is P1; path line: port 0 is the switch end
    real common_re [0:2][0:2][0:FREQUENCIES-1], common_im [0:2][0:2][0:FREQUENCIES-1];
    real path_re [0:2][0:2][0:FREQUENCIES-1], path_im [0:2][0:2][0:FREQUENCIES-1];
    real level_p [0:LEVELS-1], level_n [0:LEVELS-1];
    real section_current_ma, trip_dbm, delay_ns;
    bit  loaded = 1'b0;

    integer file;

    // Parameter file. Icarus crashes on an array element as a task's output, so each line lands in first
    // and second.
    real first, second;

    task automatic read_line(input string want, input real at);
        string name;
        real   position;
        integer count;
        count = $fscanf(file, "%s %f %f %f\n", name, position, first, second);
        if (count != 4 || name != want || position != at) begin
            $display("dinsplit_model: %s: line '%s %g' where '%s %g' belongs", PARAMETERS, name, position, want, at);
            $fatal(1);
        end
    endtask

    task automatic read_parameters;
        string comment;
        string states [0:2];
        states[0] = "forward";
        states[1] = "reverse";
        states[2] = "off";
        file = $fopen(PARAMETERS, "r");
        if (file == 0) begin
            $display("dinsplit_model: cannot open %s", PARAMETERS);
            $fatal(1);
        end
        void'($fgets(comment, file));
        read_line("section_current_ma", 0);
        section_current_ma = first;
        for (int index = 0; index < FREQUENCIES; index++) begin
            real frequency;
            frequency = index + 2;
            for (int state = 0; state < 3; state++) begin
                read_line({"section_", states[state], "_ycc"}, frequency);
                ycc_re[state][index] = first;
                ycc_im[state][index] = second;
                read_line({"section_", states[state], "_ypp"}, frequency);
                ypp_re[state][index] = first;
                ypp_im[state][index] = second;
                read_line({"section_", states[state], "_ypc"}, frequency);
                ypc_re[state][index] = first;
                ypc_im[state][index] = second;
                read_line({"section_", states[state], "_ycp"}, frequency);
                ycp_re[state][index] = first;
                ycp_im[state][index] = second;
            end
            read_line("switch_on_yline", frequency);
            yline_re[SWITCH_ON][index] = first;
            yline_im[SWITCH_ON][index] = second;
            read_line("switch_on_transfer", frequency);
            transfer_re[SWITCH_ON][index] = first;
            transfer_im[SWITCH_ON][index] = second;
            read_line("switch_off_yline", frequency);
            yline_re[SWITCH_OFF][index] = first;
            yline_im[SWITCH_OFF][index] = second;
            read_line("switch_off_transfer", frequency);
            transfer_re[SWITCH_OFF][index] = first;
            transfer_im[SWITCH_OFF][index] = second;
            read_line("common_z_port_1", frequency);
            common_re[0][1][index] = first;
            common_im[0][1][index] = second;
            read_line("common_z_port_2", frequency);
            common_re[0][2][index] = first;
            common_im[0][2][index] = second;
            read_line("common_z_1_1", frequency);
            common_re[1][1][index] = first;
            common_im[1][1][index] = second;
            read_line("common_z_2_1", frequency);
            common_re[2][1][index] = first;
            common_im[2][1][index] = second;
            read_line("common_z_2_2", frequency);
            common_re[2][2][index] = first;
            common_im[2][2][index] = second;
            read_line("path_z_end_end", frequency);
            path_re[0][0][index] = first;
            path_im[0][0][index] = second;
            read_line("path_z_end_1", frequency);
            path_re[0][1][index] = first;
            path_im[0][1][index] = second;
            read_line("path_z_end_2", frequency);
            path_re[0][2][index] = first;
            path_im[0][2][index] = second;
            read_line("path_z_1_1", frequency);
            path_re[1][1][index] = first;
            path_im[1][1][index] = second;
            read_line("path_z_2_1", frequency);
            path_re[2][1][index] = first;
            path_im[2][1][index] = second;
            read_line("path_z_2_2", frequency);
            path_re[2][2][index] = first;
            path_im[2][2][index] = second;

            // reciprocal lines
            common_re[1][0][index] = common_re[0][1][index];
            common_im[1][0][index] = common_im[0][1][index];
            common_re[2][0][index] = common_re[0][2][index];
            common_im[2][0][index] = common_im[0][2][index];
            common_re[1][2][index] = common_re[2][1][index];
            common_im[1][2][index] = common_im[2][1][index];
            path_re[1][0][index] = path_re[0][1][index];
            path_im[1][0][index] = path_im[0][1][index];
            path_re[2][0][index] = path_re[0][2][index];
            path_im[2][0][index] = path_im[0][2][index];
            path_re[1][2][index] = path_re[2][1][index];
            path_im[1][2][index] = path_im[2][1][index];
        end
        for (int level = 0; level < LEVELS; level++) begin
            read_line("detector_level", -30.0 + 3.0 * level);
            level_p[level] = first;
            level_n[level] = second;
        end
        read_line("detector_trip_dbm", 0);
        trip_dbm = first;
        read_line("detector_delay_ns", 0);
        delay_ns = first;
        $fclose(file);
        loaded = 1'b1;
    endtask

    initial read_parameters();

    // complex arithmetic
    task automatic multiply(input real ar, ai, br, bi, output real cr, ci);
        cr = ar * br - ai * bi;
        ci = ar * bi + ai * br;
    endtask

    task automatic divide(input real ar, ai, br, bi, output real cr, ci);
        real size;
        size = br * br + bi * bi;
        cr = (ar * br + ai * bi) / size;
        ci = (ai * br - ar * bi) / size;
    endtask

    // table value between the two nearest frequencies
    function automatic real between(input real low, high, share);
        return low + share * (high - low);
    endfunction

    task automatic frequency_point(input real frequency, output int index, output real share);
        if (frequency < 2.0 || frequency > 16.0) begin
            $display("dinsplit_model: %g GHz lies outside the block runs' 2 to 16 GHz", frequency);
            $fatal(1);
        end
        index = (frequency >= 16.0) ? FREQUENCIES - 2 : $rtoi(frequency) - 2;
        share = frequency - (index + 2);
    endtask

    // Transfer impedances from taps 1 and 2 to port 0 of a line whose open-tap impedance matrix is z, with
    // admittances y on its nodes: the solution of (1 + z y) x = z, row 0. Icarus passes no arrays to a task,
    // so the line is set in zr, zi, yr and yi first.
    real zr [0:2][0:2], zi [0:2][0:2];
    real yr [0:2], yi [0:2];

    task automatic loaded_line(output real tap1_re, tap1_im, tap2_re, tap2_im);
        real mr [0:2][0:4];
        real mi [0:2][0:4];
        real pr, pi, fr, fi;
        for (int row = 0; row < 3; row++) begin
            for (int column = 0; column < 3; column++) begin
                multiply(zr[row][column], zi[row][column], yr[column], yi[column], pr, pi);
                mr[row][column] = pr + ((row == column) ? 1.0 : 0.0);
                mi[row][column] = pi;
            end
            mr[row][3] = zr[row][1];
            mi[row][3] = zi[row][1];
            mr[row][4] = zr[row][2];
            mi[row][4] = zi[row][2];
        end

        // Gauss-Jordan elimination; the diagonal stays near one for any passive load
        for (int pivot = 0; pivot < 3; pivot++) begin
            pr = mr[pivot][pivot];
            pi = mi[pivot][pivot];
            for (int column = 0; column < 5; column++) begin
                divide(mr[pivot][column], mi[pivot][column], pr, pi, fr, fi);
                mr[pivot][column] = fr;
                mi[pivot][column] = fi;
            end
            for (int row = 0; row < 3; row++) begin
                if (row != pivot) begin
                    fr = mr[row][pivot];
                    fi = mi[row][pivot];
                    for (int column = 0; column < 5; column++) begin
                        real tr, ti;
                        multiply(fr, fi, mr[pivot][column], mi[pivot][column], tr, ti);
                        mr[row][column] -= tr;
                        mi[row][column] -= ti;
                    end
                end
            end
        end
        tap1_re = mr[0][3];
        tap1_im = mi[0][3];
        tap2_re = mr[0][4];
        tap2_im = mi[0][4];
    endtask

    // Fundamental of an exponential junction driven with x = vbe / VT, against its small-signal value:
    // 2 I1(x) / (x I0(x)), from the Bessel series.
    function automatic real compression(input real x);
        real i0, i1, term0, term1;
        if (x < 1e-6)
            return 1.0;
        i0 = 1.0;
        i1 = x / 2.0;
        term0 = 1.0;
        term1 = x / 2.0;
        for (int k = 1; k < 60; k++) begin
            term0 *= (x / 2.0) * (x / 2.0) / (k * k);
            term1 *= (x / 2.0) * (x / 2.0) / (k * (k + 1));
            i0 += term0;
            i1 += term1;
        end
        return 2.0 * i1 / (x * i0);
    endfunction

    function automatic int section_state(input logic forward, input logic reverse);
        if (forward && reverse)
            $display("dinsplit_model: both cascodes of a section on at %0t; the section would oscillate", $time);
        if (forward && !reverse)
            return FORWARD;
        if (reverse && !forward)
            return REVERSE;
        return OFF;
    endfunction

    // One section's share of both transfers, added to them: (2 / Z0) Zc y Zp, with each direction compressed
    // by its own drive. A tap sees Z E / Z0 of a source E by reciprocity, and the CE's own vbe over VT is the
    // section's output current over its bias current Ic, because gm = Ic / VT.
    task automatic section(input real common_re, common_im, path_re, path_im, forward_re, forward_im,
                           input real reverse_re, reverse_im, source, current, scale,
                           inout real out_re, out_im, back_re, back_im);
        real ar, ai, br, bi, factor;
        multiply(common_re, common_im, path_re, path_im, ar, ai);

        multiply(ar, ai, forward_re, forward_im, br, bi);
        factor = 2.0 / Z0 * scale * compression($sqrt(forward_re ** 2 + forward_im ** 2)
                 * $sqrt(common_re ** 2 + common_im ** 2) * source / Z0 / current);
        out_re += factor * br;
        out_im += factor * bi;

        multiply(ar, ai, reverse_re, reverse_im, br, bi);
        factor = 2.0 / Z0 * scale * compression($sqrt(reverse_re ** 2 + reverse_im ** 2)
                 * $sqrt(path_re ** 2 + path_im ** 2) * source / Z0 / current);
        back_re += factor * br;
        back_im += factor * bi;
    endtask

    // One path at one frequency and drive: the transfer from P1 to its port and back, each as a complex number.
    task automatic path_transfer(input int state, input int other, input int switch_state, input real frequency,
                                 input real drive_dbm, input real loss_db,
                                 output real out_re, out_im, back_re, back_im);
        int  index;
        real share;
        real common_1_re, common_1_im, common_2_re, common_2_im;
        real path_1_re, path_1_im, path_2_re, path_2_im;
        real switch_re, switch_im, forward_re, forward_im, reverse_re, reverse_im;
        real source, scale;

        frequency_point(frequency, index, share);

        // common line, each tap carrying this path's section and the other path's
        for (int row = 0; row < 3; row++)
            for (int column = 0; column < 3; column++)
            begin
                zr[row][column] = between(common_re[row][column][index], common_re[row][column][index+1], share);
                zi[row][column] = between(common_im[row][column][index], common_im[row][column][index+1], share);
            end
        yr[0] = 0.0;
        yi[0] = 0.0;
        yr[1] = between(ycc_re[state][index] + ycc_re[other][index], ycc_re[state][index+1] + ycc_re[other][index+1],
                        share);
        yi[1] = between(ycc_im[state][index] + ycc_im[other][index], ycc_im[state][index+1] + ycc_im[other][index+1],
                        share);
        yr[2] = yr[1];
        yi[2] = yi[1];
        loaded_line(common_1_re, common_1_im, common_2_re, common_2_im);

        // path line, loaded by its sections and the switch
        for (int row = 0; row < 3; row++)
            for (int column = 0; column < 3; column++)
            begin
                zr[row][column] = between(path_re[row][column][index], path_re[row][column][index+1], share);
                zi[row][column] = between(path_im[row][column][index], path_im[row][column][index+1], share);
            end
        yr[0] = between(yline_re[switch_state][index], yline_re[switch_state][index+1], share);
        yi[0] = between(yline_im[switch_state][index], yline_im[switch_state][index+1], share);
        yr[1] = between(ypp_re[state][index], ypp_re[state][index+1], share);
        yi[1] = between(ypp_im[state][index], ypp_im[state][index+1], share);
        yr[2] = yr[1];
        yi[2] = yi[1];
        loaded_line(path_1_re, path_1_im, path_2_re, path_2_im);
        switch_re = between(transfer_re[switch_state][index], transfer_re[switch_state][index+1], share);
        switch_im = between(transfer_im[switch_state][index], transfer_im[switch_state][index+1], share);
        multiply(path_1_re, path_1_im, switch_re, switch_im, path_1_re, path_1_im);
        multiply(path_2_re, path_2_im, switch_re, switch_im, path_2_re, path_2_im);

        // sections
        forward_re = between(ypc_re[state][index], ypc_re[state][index+1], share);
        forward_im = between(ypc_im[state][index], ypc_im[state][index+1], share);
        reverse_re = between(ycp_re[state][index], ycp_re[state][index+1], share);
        reverse_im = between(ycp_im[state][index], ycp_im[state][index+1], share);

        // a tone of drive_dbm available behind 50 ohm, E = sqrt(8 Z0 P) open-circuit
        source = $sqrt(8.0 * Z0 * 1e-3 * 10.0 ** (drive_dbm / 10.0));
        scale = 10.0 ** (-loss_db / 20.0);
        out_re = 0.0;
        out_im = 0.0;
        back_re = 0.0;
        back_im = 0.0;
        section(common_1_re, common_1_im, path_1_re, path_1_im, forward_re, forward_im, reverse_re, reverse_im,
                source, 1e-3 * section_current_ma, scale, out_re, out_im, back_re, back_im);
        section(common_2_re, common_2_im, path_2_re, path_2_im, forward_re, forward_im, reverse_re, reverse_im,
                source, 1e-3 * section_current_ma, scale, out_re, out_im, back_re, back_im);
    endtask

    function automatic real decibels(input real re, im);
        return 20.0 * $log10($sqrt(re * re + im * im) + 1e-30);
    endfunction

    function automatic real degrees(input real re, im);
        return $atan2(im, re) * 180.0 / PI;
    endfunction

    // detector table, held flat past its ends
    task automatic detector_outputs(input real dbm, output real positive, negative);
        real share;
        int  level;
        if (dbm <= -30.0) begin
            positive = level_p[0];
            negative = level_n[0];
        end else if (dbm >= -3.0) begin
            positive = level_p[LEVELS-1];
            negative = level_n[LEVELS-1];
        end else begin
            level = $rtoi((dbm + 30.0) / 3.0);
            if (level > LEVELS - 2)
                level = LEVELS - 2;
            share = (dbm + 30.0) / 3.0 - level;
            positive = level_p[level] + share * (level_p[level+1] - level_p[level]);
            negative = level_n[level] + share * (level_n[level+1] - level_n[level]);
        end
    endtask

    // evaluation on any change of the controls or the tone
    logic decision = 1'b0;

    always @(fwd_a, rev_a, fwd_b, rev_b, sw_a, sw_b, frequency_ghz, tone_dbm, tone_port, loaded) begin
        if (loaded) begin
            int  state_a, state_b;
            real a_out_re, a_out_im, a_back_re, a_back_im, b_out_re, b_out_im, b_back_re, b_back_im;
            state_a = STUCK_A ? REVERSE : section_state(fwd_a, rev_a);
            state_b = STUCK_B ? REVERSE : section_state(fwd_b, rev_b);
            path_transfer(state_a, state_b, (sw_a || STUCK_A) ? SWITCH_ON : SWITCH_OFF, frequency_ghz, tone_dbm,
                          LOSS_A_DB, a_out_re, a_out_im, a_back_re, a_back_im);
            path_transfer(state_b, state_a, (sw_b || STUCK_B) ? SWITCH_ON : SWITCH_OFF, frequency_ghz, tone_dbm,
                          LOSS_B_DB, b_out_re, b_out_im, b_back_re, b_back_im);
            p2_from_p1_db = decibels(a_out_re, a_out_im);
            p1_from_p2_db = decibels(a_back_re, a_back_im);
            p3_from_p1_db = decibels(b_out_re, b_out_im);
            p1_from_p3_db = decibels(b_back_re, b_back_im);
            p2_from_p1_deg = degrees(a_out_re, a_out_im);
            p1_from_p2_deg = degrees(a_back_re, a_back_im);
            p3_from_p1_deg = degrees(b_out_re, b_out_im);
            p1_from_p3_deg = degrees(b_back_re, b_back_im);

            // The detector reads P1. A tone at P1 itself is taken as matched.
            case (tone_port)
                2'd1: detector_dbm = tone_dbm;
                2'd2: detector_dbm = tone_dbm + p1_from_p2_db;
                2'd3: detector_dbm = tone_dbm + p1_from_p3_db;
                default: detector_dbm = -200.0;
            endcase
            detector_outputs(detector_dbm, det_p, det_n);
            decision = detector_dbm > trip_dbm;
        end
    end

    // det_hi follows the comparator after its own delay from the detector run
    always @(decision)
        det_hi <= #(delay_ns) decision;

    initial det_hi = 1'b0;

endmodule
