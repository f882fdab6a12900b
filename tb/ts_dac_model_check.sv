// Self-check of the real-number DAC model on the parameters of tests/cases/model_params_check.txt
`timescale 1ns / 1ps

module ts_dac_model_check;

    localparam int TRIMMED = 17;
    localparam int CONDITIONS = 9;
    localparam logic [22:0] ALL = '1;
    localparam real TOLERANCE = 1.0e-15;
    localparam real MARGIN = 1.0e-6;

    logic [22:0] P = '0;
    logic [22:0] N = '0;
    logic [22:0] D = '1;
    logic [67:0] CODE = '0;
    logic        CMPCLK = 1'b0;
    logic        TRIM = 1'b0;
    logic        RANGE = 1'b0;
    logic        PD = 1'b0;
    logic        CMP;
    real         IOUTP, IOUTN;

    ts_dac_model model (.*);

    `include "check.svh"

    function automatic bit near(input real value, input real expected);
        return value - expected <= TOLERANCE && expected - value <= TOLERANCE;
    endfunction

    // Values of the check file
    // They follow the generator in the file's header, written out again here rather than taken from the model.
    function automatic real weight(input int i);
        if (i < 4) return 2.0 ** i;
        if (i == 4) return 1.0;
        if (i == 5) return 16.0;
        if (i == 6) return 32.0;
        if (i < 22) return 64.0;
        return 0.125;
    endfunction

    function automatic real range_scale(input int r);
        return r == 0 ? 1.0 : 0.25;
    endfunction

    function automatic real file_unit(input int r, input int c, input int i);
        return (weight(i) * range_scale(r) + 0.01 * (i + 1) + 0.001 * c) * 1.0e-6;
    endfunction

    function automatic real file_element(input int r, input int c, input int k, input int b);
        return (0.25 * 2.0 ** b * range_scale(r) + 0.0001 * (4 * k + b + 1) + 0.00001 * c) * 1.0e-6;
    endfunction

    function automatic real file_load(input int r, input int side);
        if (r == 0) return side == 0 ? 8000.0 : 8100.0;
        return side == 0 ? 32000.0 : 32400.0;
    endfunction

    function automatic real file_offset(input int r);
        return r == 0 ? 7.0e-4 : -3.0e-4;
    endfunction

    function automatic real expected_current(input logic [22:0] on, input logic [67:0] code, input int r,
                                             input int c);
        real sum;
        sum = 0.0;
        for (int i = 0; i < 23; i++)
            if (on[i]) begin
                sum += file_unit(r, c, i);
                if (i >= 5 && i <= 21)
                    for (int b = 0; b < 4; b++)
                        if (code[4 * (i - 5) + b]) sum += file_element(r, c, i - 5, b);
            end
        return sum;
    endfunction

    function automatic real expected_sense(input logic [22:0] p, input logic [22:0] n, input logic [67:0] code,
                                           input int r);
        return file_load(r, 0) * expected_current(p, code, r, 4) - file_load(r, 1) * expected_current(n, code, r, 4)
               + file_offset(r);
    endfunction

    // Stimulus
    task automatic apply(input logic [22:0] p, input logic [22:0] n, input logic [67:0] code, input int r);
        P = p;
        N = n;
        D = ~(p | n);
        CODE = code;
        RANGE = r[0];
        #1;
    endtask

    task automatic decide(output bit result);
        TRIM = 1'b1;
        #1 CMPCLK = 1'b1;
        #1 result = CMP;
        CMPCLK = 1'b0;
        #1;
    endtask

    // Pseudo-random patterns with a fixed seed
    int unsigned lcg_state = 32'd2718;

    function automatic logic [31:0] next_random();
        lcg_state = lcg_state * 32'd1664525 + 32'd1013904223;
        return lcg_state;
    endfunction

    // Patterns of a trim decision
    function automatic logic [22:0] own_side(input int i, input bit half);
        return 23'b1 << i | {half, 22'b0};
    endfunction

    function automatic logic [22:0] reference_side(input int i);
        return (23'b1 << (i < 7 ? i : 7)) - 23'b1;
    endfunction

    // Sense error that puts the decision MARGIN above or below zero
    task automatic check_threshold(input logic [22:0] p, input logic [22:0] n, input logic [67:0] code, input int r,
                                   input int side, input string name);
        real sense;
        bit  result;
        apply(p, n, code, r);
        sense = expected_sense(p, n, code, r);
        check(sense > 10.0 * MARGIN || sense < -10.0 * MARGIN, {name, ": case set up away from zero"});
        model.sense_error = side * (MARGIN - sense);
        decide(result);
        check(result == 1'b1, $sformatf("%s: CMP %b at %0.3f uV above the threshold", name, result, MARGIN * 1.0e6));
        model.sense_error = side * (-MARGIN - sense);
        decide(result);
        check(result == 1'b0, $sformatf("%s: CMP %b at %0.3f uV below the threshold", name, result, MARGIN * 1.0e6));
        model.sense_error = 0.0;
    endtask

    // Sources of the sign cases
    int sign_sources [0:4] = '{5, 6, 7, 14, 21};

    // Sequence
    initial begin
        string path;
        int    count, ones;
        bit    result;
        bit [1:0] seen_high;
        logic [22:0] p, n;
        logic [67:0] code;

        if (!$value$plusargs("params=%s", path)) path = "tests/cases/model_params_check.txt";

        // Defaults
        #1;
        check(model.condition == 4 && model.sense_error == 0.0 && CMP === 1'b0,
              "condition 4, sense error 0 and CMP low before any decision");

        model.load_parameters(path);
        if ($test$plusargs("load_only")) begin
            $display("%s loaded", path);
            $finish_and_return(0);
        end
        #1;

        // Values worked out by hand from the file's generator
        apply(23'h000001, 23'h000010, '0, 0);
        check(near(IOUTP, 1.014e-6), $sformatf("b0 at range 0, condition 4: %e A", IOUTP));
        check(near(IOUTN, 1.054e-6), $sformatf("spare on N at range 0, condition 4: %e A", IOUTN));
        model.condition = 8;
        apply(23'h200000, '0, {4'b1010, 64'b0}, 1);
        check(near(IOUTP, 16.86656e-6), $sformatf("m15 with code 1010 at range 1, condition 8: %e A", IOUTP));
        check(near(IOUTN, 0.0), "nothing on N");
        model.condition = 0;
        apply(23'h3fffef, '0, '0, 0);
        check(near(IOUTP, 1025.48e-6), $sformatf("full scale at range 0, condition 0: %e A", IOUTP));
        model.condition = 2;
        apply('0, 23'h400000, '0, 1);
        check(near(IOUTN, 0.26325e-6), $sformatf("half step on N at range 1, condition 2: %e A", IOUTN));

        // Random patterns at every range and condition
        for (int r = 0; r < 2; r++)
            for (int c = 0; c < CONDITIONS; c++) begin
                model.condition = c;
                for (int trial = 0; trial < 40; trial++) begin
                    p = 23'(next_random());
                    n = 23'(next_random()) & ~p;
                    code = {next_random(), next_random(), next_random()} >> 28;
                    apply(p, n, code, r);
                    check(near(IOUTP, expected_current(p, code, r, c)) && near(IOUTN, expected_current(n, code, r, c)),
                          $sformatf("range %0d condition %0d P %h N %h CODE %h: %e %e A", r, c, p, n, code,
                                    IOUTP, IOUTN));
                end
            end

        // Every trim bit on its own element and on no other source
        for (int r = 0; r < 2; r++)
            for (int c = 0; c < CONDITIONS; c++) begin
                model.condition = c;
                for (int k = 0; k < TRIMMED; k++)
                    for (int b = 0; b < 4; b++) begin
                        p = 23'b1 << (k + 5);
                        apply(p, ALL & ~p, 68'b1 << (4 * k + b), r);
                        check(near(IOUTP, file_unit(r, c, k + 5) + file_element(r, c, k, b)),
                              $sformatf("range %0d condition %0d trim %0d bit %0d: %e A", r, c, k, b, IOUTP));
                        check(near(IOUTN, expected_current(ALL & ~p, '0, r, c)),
                              $sformatf("range %0d condition %0d trim %0d bit %0d reaches another source", r, c, k, b));
                    end
            end

        // Power-down
        model.condition = 4;
        apply(23'h5a5a5a, 23'h25a5a5, '1, 0);
        PD = 1'b1;
        #1;
        check(IOUTP == 0.0 && IOUTN == 0.0, "both outputs 0 while PD");
        PD = 1'b0;
        #1;
        check(near(IOUTP, expected_current(23'h5a5a5a, '1, 0, 4)) && near(IOUTN, expected_current(23'h25a5a5, '1, 0, 4)),
              "outputs back after PD");

        // Comparator holds without a decision
        apply(23'h000001, '0, '0, 0);
        TRIM = 1'b0;
        #1 CMPCLK = 1'b1;
        #1 CMPCLK = 1'b0;
        #1;
        check(CMP === 1'b0, "no decision while TRIM is low");
        decide(result);
        check(result == 1'b1, "decision with b0 on P alone");
        apply('0, 23'h000001, '0, 0);
        check(CMP === 1'b1, "CMP holds when the sources move");
        decide(result);
        check(result == 1'b0, "decision with b0 on N alone");

        // Offset alone
        apply('0, '0, '0, 0);
        decide(result);
        check(result == 1'b1, "positive offset of range 0 with no source on");
        apply('0, '0, '0, 1);
        decide(result);
        check(result == 1'b0, "negative offset of range 1 with no source on");

        // Sign of the decision with the source under test on P and on N
        // The outputs show condition 0 meanwhile, since the comparator must use condition 4 regardless.
        model.condition = 0;
        seen_high = 2'b00;
        for (int r = 0; r < 2; r++)
            foreach (sign_sources[j])
                for (int all_ones = 0; all_ones < 2; all_ones++)
                    for (int orient = 0; orient < 2; orient++) begin
                        int i;
                        i = sign_sources[j];
                        code = all_ones ? '1 : '0;
                        p = orient == 0 ? own_side(i, r[0]) : reference_side(i);
                        n = orient == 0 ? reference_side(i) : own_side(i, r[0]);
                        apply(p, n, code, r);
                        decide(result);
                        seen_high[orient] |= result;
                        check(result == (expected_sense(p, n, code, r) > 0.0),
                              $sformatf("range %0d source %0d orientation %0d code %0d: CMP %b for %0.3f mV", r, i,
                                        orient, code[3:0], result, expected_sense(p, n, code, r) * 1.0e3));
                    end
        check(seen_high == 2'b11, "sign cases set up with CMP high in both orientations");

        // Loads, offset and the side of the sense error, each to within MARGIN
        for (int r = 0; r < 2; r++) begin
            check_threshold(23'b1 << 14, '0, '0, r, 1, $sformatf("range %0d, m8 alone on P", r));
            check_threshold('0, 23'b1 << 14, '0, r, -1, $sformatf("range %0d, m8 alone on N", r));
            for (int i = 5; i < 22; i += 8) begin
                code = 68'hf << (4 * (i - 5));
                check_threshold(own_side(i, 1'b1), reference_side(i), code, r, 1,
                                $sformatf("range %0d, source %0d under test on P", r, i));
                check_threshold(reference_side(i), own_side(i, 1'b1), code, r, -1,
                                $sformatf("range %0d, source %0d under test on N", r, i));
            end
            check_threshold(23'b1 << 5, 23'h40001f, '0, r, 1,
                            $sformatf("range %0d, b4 on P with the half step on N", r));
            check_threshold(23'h400003, 23'b1 << 9, '0, r, -1,
                            $sformatf("range %0d, m3 on N with the half step on P", r));
        end

        // Noise
        // A fixed seed makes these counts the same on every run. Each window reaches at least three sigma either side.
        model.noise_rms[0] = 1.0e-3;
        apply(23'h000001, '0, '0, 0);
        for (int shift = 0; shift < 2; shift++) begin
            model.sense_error = -expected_sense(23'h000001, '0, '0, 0) + shift * 1.0e-3;
            ones = 0;
            for (count = 0; count < 400; count++) begin
                decide(result);
                ones += result;
            end
            if (shift == 0) check(ones >= 170 && ones <= 230, $sformatf("%0d of 400 decisions high at 0 rms", ones));
            else check(ones >= 310 && ones <= 362, $sformatf("%0d of 400 decisions high at 1 rms", ones));
        end
        model.noise_rms[0] = 0.0;
        model.sense_error = 0.0;

        // Rejected parameter files, run by make model-check before this run
        if ($value$plusargs("bad_files_passed=%d", count)) passed += count;
        if ($value$plusargs("bad_files_failed=%d", count)) failed += count;

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed == 0 ? 0 : 1);
    end

endmodule
