// Self-checking bench of ts_logic around a behavioural model of the sources and comparator
`timescale 1ns / 1ps

module ts_logic_tb;

    localparam real PERIOD = 50.0;
    localparam real LATCH_DELAY = 3.0;
    localparam int TRIMMED = 17;
    localparam logic [22:0] DUMP_MASK = 23'b1 << 4 | 23'b1 << 22;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic [9:0]  DIN = '0;
    logic        RANGE = 1'b0;
    logic        REG_WE = 1'b0;
    logic        REG_BANK = 1'b0;
    logic [4:0]  REG_ADDR = '0;
    logic [3:0]  REG_WDATA = '0;
    logic [3:0]  REG_WAIT = 4'd8;
    logic        TRIM_START = 1'b0;
    logic        CMP = 1'b0;
    logic [3:0]  REG_RDATA;
    logic        TRIM_BUSY, TRIM_DONE;
    logic [1:0]  REG_FLAGS;
    logic [22:0] P, N, D;
    logic [67:0] CODE;
    logic        CMPCLK, TRIM, PD;

    ts_logic dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // Check bookkeeping
    int passed = 0;
    int failed = 0;

    task automatic check(input bit condition, input string message);
        if (condition) passed++;
        else begin
            failed++;
            if (failed <= 40) $display("FAIL at %0t ns: %s", $time, message);
        end
    endtask

    // Source model
    // A trimmed source sits 1.875 LSB low at code 0 and gains 0.25 LSB a code; the half-step
    // source is 0.125 LSB. The comparator decides on load_p * I_P - load_n * I_N + offset.
    real weight [0:22];
    real error [0:22];
    real offset = 0.0;
    real load_p = 1.0;
    real load_n = 1.0;

    initial begin
        for (int i = 0; i < 4; i++) weight[i] = 2.0 ** i;
        weight[4] = 1.0;
        weight[5] = 16.0;
        weight[6] = 32.0;
        for (int i = 7; i < 22; i++) weight[i] = 64.0;
        weight[22] = 0.125;
        for (int i = 0; i < 23; i++) error[i] = 0.0;
    end

    function automatic real source_current(input int i, input int code);
        if (i >= 5 && i <= 21) return weight[i] + error[i] - 1.875 + 0.25 * code;
        return weight[i] + error[i];
    endfunction

    function automatic bit decision(input real current_p, input real current_n);
        return load_p * current_p - load_n * current_n + offset > 0.0;
    endfunction

    // Latch model, also checks the settling time before each decision
    realtime last_change = 0;
    int cmpclk_count = 0;
    int wait_in_use = 8;

    always @(P or N or D or CODE) last_change = $realtime;

    always @(posedge CMPCLK) begin
        real current_p, current_n;
        cmpclk_count++;
        check($realtime - last_change >= wait_in_use * PERIOD - 1.0,
              $sformatf("only %0.1f ns of settling before CMPCLK", $realtime - last_change));
        current_p = 0.0;
        current_n = 0.0;
        for (int i = 0; i < 23; i++) begin
            int code;
            code = i >= 5 && i <= 21 ? int'(CODE[4 * (i - 5) +: 4]) : 0;
            if (P[i]) current_p += source_current(i, code);
            if (N[i]) current_n += source_current(i, code);
        end
        CMP <= #(LATCH_DELAY) decision(current_p, current_n);
    end

    // Exactly one of P, N, D per source at every falling edge
    bit onehot_ok = 1'b1;

    always @(negedge CLK) if (RST_N) begin
        for (int i = 0; i < 23; i++)
            if ({P[i], N[i], D[i]} != 3'b100 && {P[i], N[i], D[i]} != 3'b010 && {P[i], N[i], D[i]} != 3'b001)
                onehot_ok = 1'b0;
    end

    // Independent trim reference
    // The search result is found by scanning every half step, not by successive approximation.
    int expect_code [0:TRIMMED-1];
    int expect_flip_a [0:TRIMMED-1];
    int expect_flip_b [0:TRIMMED-1];
    bit [1:0] expect_flags [0:TRIMMED-1];
    real ideal_code [0:TRIMMED-1];

    task automatic compute_expected();
        for (int k = 0; k < TRIMMED; k++) begin
            int i;
            real reference;
            i = k + 5;
            reference = 0.0;
            for (int j = 0; j < i && j <= 6; j++)
                reference += source_current(j, j >= 5 ? expect_code[j - 5] : 0);
            expect_flip_a[k] = 0;
            expect_flip_b[k] = 0;
            for (int g = 1; g < 32; g++) begin
                real own;
                own = source_current(i, g / 2) + (g % 2 ? source_current(22, 0) : 0.0);
                if (!decision(own, reference)) expect_flip_a[k] = g;
                if (decision(reference, own)) expect_flip_b[k] = g;
            end
            expect_code[k] = (expect_flip_a[k] + expect_flip_b[k] + 3) / 4;
            if (expect_code[k] > 15) expect_code[k] = 15;
            expect_flags[k] = {expect_flip_b[k] == 0 || expect_flip_b[k] == 31,
                               expect_flip_a[k] == 0 || expect_flip_a[k] == 31};
            ideal_code[k] = (reference - weight[i] - error[i] + 1.875) / 0.25;
        end
    endtask

    // Pseudo-random numbers with a fixed seed
    int unsigned lcg_state = 32'd12345;

    function automatic real uniform(input real low, input real high);
        lcg_state = lcg_state * 32'd1664525 + 32'd1013904223;
        return low + (high - low) * (lcg_state >> 8) / 16777216.0;
    endfunction

    task automatic draw_errors(input real trimmed_spread);
        for (int i = 0; i < 5; i++) error[i] = uniform(-0.08, 0.08) * weight[i] ** 0.5;
        for (int i = 5; i < 22; i++) error[i] = uniform(-trimmed_spread, trimmed_spread);
        error[22] = 0.0;
    endtask

    // Register port
    task automatic write_code(input bit bank, input int address, input int value);
        @(negedge CLK);
        REG_WE = 1'b1;
        REG_BANK = bank;
        REG_ADDR = 5'(address);
        REG_WDATA = 4'(value);
        @(negedge CLK);
        REG_WE = 1'b0;
    endtask

    task automatic read_code(input bit bank, input int address, output int value, output bit [1:0] flags);
        REG_BANK = bank;
        REG_ADDR = 5'(address);
        #1;
        value = REG_RDATA;
        flags = REG_FLAGS;
    endtask

    // Conversion pattern of a code
    function automatic logic [22:0] expected_on(input int code);
        logic [22:0] on;
        on = '0;
        on[3:0] = 4'(code);
        on[5] = code[4];
        on[6] = code[5];
        for (int j = 1; j <= 15; j++) on[6 + j] = (code >> 6) >= j;
        return on;
    endfunction

    function automatic real on_weight(input logic [22:0] pattern);
        real sum;
        sum = 0.0;
        for (int i = 0; i < 22; i++) if (pattern[i] && i != 4) sum += weight[i];
        return sum;
    endfunction

    task automatic check_pattern(input int code, input string where);
        logic [22:0] on;
        on = expected_on(code);
        check(P == on && N == (~on & ~DUMP_MASK) && D == DUMP_MASK && on_weight(P) == code,
              $sformatf("%s: code %0d gives P %h N %h D %h", where, code, P, N, D));
    endtask

    // Trim run
    int trim_cycles;

    task automatic run_trim(input bit bank, input int wait_cycles, input bit write_while_busy);
        int count, limit;
        @(negedge CLK);
        RANGE = bank;
        REG_WAIT = 4'(wait_cycles);
        wait_in_use = wait_cycles == 0 ? 1 : wait_cycles;
        cmpclk_count = 0;
        TRIM_START = 1'b1;
        @(negedge CLK);
        TRIM_START = 1'b0;
        check(TRIM_BUSY && !TRIM_DONE, "busy and not done after the start");
        limit = 170 * (wait_in_use + 2) + 10;
        count = 0;
        while (TRIM_BUSY && count < limit) begin
            if (count == 3) check(TRIM && !PD, "TRIM high and PD low during a trim");
            if (write_while_busy && count == 100) begin
                REG_WE = 1'b1;
                REG_BANK = bank;
                REG_ADDR = 5'd3;
                REG_WDATA = 4'd13;
            end
            if (write_while_busy && count == 101) begin
                REG_BANK = !bank;
                REG_ADDR = 5'd4;
                REG_WDATA = 4'd13;
            end
            if (write_while_busy && count == 102) REG_WE = 1'b0;
            if (write_while_busy && count == 200) RANGE = !bank;
            @(negedge CLK);
            count++;
        end
        trim_cycles = count;
        RANGE = bank;
        check(count == 170 * (wait_in_use + 2),
              $sformatf("trim took %0d cycles, expected %0d", count, 170 * (wait_in_use + 2)));
        check(cmpclk_count == 170, $sformatf("%0d CMPCLK pulses, expected 170", cmpclk_count));
        @(negedge CLK);
        check(TRIM_DONE && !TRIM_BUSY && !TRIM && !CMPCLK, "done, not busy, TRIM low after a trim");
    endtask

    task automatic check_trim(input bit bank, input bit exact_nearest, input string name);
        int code, worst_case;
        bit [1:0] flags;
        real worst;
        worst = 0.0;
        worst_case = -1;
        for (int k = 0; k < TRIMMED; k++) begin
            read_code(bank, k, code, flags);
            check(code == expect_code[k] && flags == expect_flags[k],
                  $sformatf("%s source %0d: code %0d flags %b, expected %0d %b (g %0d/%0d)", name, k, code,
                            flags, expect_code[k], expect_flags[k], expect_flip_a[k], expect_flip_b[k]));
            if (flags == 2'b00) begin
                real residual;
                residual = code - ideal_code[k];
                if (residual < 0) residual = -residual;
                if (residual > worst) begin
                    worst = residual;
                    worst_case = k;
                end
                check(residual <= 0.77, $sformatf("%s source %0d: code %0d for a balance of %0.3f",
                                                  name, k, code, ideal_code[k]));
                if (exact_nearest && ideal_code[k] - $floor(ideal_code[k]) - 0.5 > 0.02
                    || exact_nearest && ideal_code[k] - $floor(ideal_code[k]) - 0.5 < -0.02)
                    check(code == $rtoi($floor(ideal_code[k] + 0.5)),
                          $sformatf("%s source %0d: code %0d, nearest to %0.3f", name, k, code, ideal_code[k]));
            end
        end
        $display("%s: worst residual %0.3f code steps (source %0d), %0d cycles", name, worst, worst_case,
                 trim_cycles);
    endtask

    // Sequence
    initial begin
        int code;
        bit [1:0] flags;
        int previous [0:1];
        int last_code;
        bit x_free;

        // Reset values
        #(PERIOD * 2.3);
        x_free = !$isunknown({P, N, D, CODE, CMPCLK, TRIM, PD, TRIM_BUSY, TRIM_DONE, REG_RDATA, REG_FLAGS});
        check(x_free, "unknown output during reset");
        check(PD && P == '0 && N == ~DUMP_MASK && D == DUMP_MASK && CODE == {TRIMMED{4'd8}}
              && !CMPCLK && !TRIM && !TRIM_BUSY && !TRIM_DONE, "reset values of the outputs");
        @(negedge CLK);
        RST_N = 1'b1;
        #1;
        check(!PD, "PD low as soon as RST_N is released");
        check(P == '0 && N == ~DUMP_MASK && D == DUMP_MASK, "outputs held through the synchroniser");
        @(negedge CLK);
        @(negedge CLK);
        for (int bank = 0; bank < 2; bank++)
            for (int k = 0; k < TRIMMED; k++) begin
                read_code(bank, k, code, flags);
                check(code == 8 && flags == 2'b00, $sformatf("bank %0d source %0d resets to %0d %b",
                                                             bank, k, code, flags));
            end

        // Asynchronous assert
        #(PERIOD * 0.3);
        DIN = 10'd1023;
        repeat (3) @(negedge CLK);
        #(PERIOD * 0.2);
        RST_N = 1'b0;
        #1;
        check(PD && P == '0 && CODE == {TRIMMED{4'd8}}, "reset acts without a clock edge");
        DIN = 10'd0;
        @(negedge CLK);
        RST_N = 1'b1;
        repeat (3) @(negedge CLK);

        // Register port, both banks
        for (int k = 0; k < 32; k++) begin
            write_code(0, k, (k * 7 + 3) % 16);
            write_code(1, k, (k * 5 + 11) % 16);
        end
        for (int k = 0; k < 32; k++) begin
            read_code(0, k, code, flags);
            check(code == (k < TRIMMED ? (k * 7 + 3) % 16 : 0), $sformatf("bank 0 source %0d reads %0d", k, code));
            read_code(1, k, code, flags);
            check(code == (k < TRIMMED ? (k * 5 + 11) % 16 : 0), $sformatf("bank 1 source %0d reads %0d", k, code));
        end
        for (int bank = 0; bank < 2; bank++) begin
            @(negedge CLK);
            RANGE = bank;
            @(negedge CLK);
            for (int k = 0; k < TRIMMED; k++)
                check(CODE[4 * k +: 4] == (bank ? (k * 5 + 11) % 16 : (k * 7 + 3) % 16),
                      $sformatf("CODE of source %0d with RANGE %0d", k, bank));
        end

        // Decoder, every code, then a scrambled order
        for (int pass = 0; pass < 2; pass++) begin
            @(negedge CLK);
            for (int step = 0; step < 1025; step++) begin
                int next;
                next = pass == 0 ? step % 1024 : (step * 389 + 17) % 1024;
                DIN = 10'(next);
                @(negedge CLK);
                if (step >= 1) check_pattern(last_code, pass == 0 ? "ascending" : "scrambled");
                last_code = next;
            end
        end
        check(onehot_ok, "one of P, N, D per source in conversion");
        DIN = 10'd0;

        // Trim with no offset: stored code is the nearest code
        for (int k = 0; k < TRIMMED; k++) begin
            write_code(0, k, 8);
            write_code(1, k, 8);
        end
        draw_errors(1.2);
        offset = 0.0;
        load_p = 1.0;
        load_n = 1.0;
        run_trim(0, 8, 0);
        compute_expected();
        check_trim(0, 1, "no offset, bank 0");
        for (int k = 0; k < TRIMMED; k++) begin
            read_code(1, k, code, flags);
            check(code == 8 && flags == 2'b00, "bank 1 untouched by a bank 0 trim");
        end
        @(negedge CLK);
        for (int k = 0; k < TRIMMED; k++)
            check(CODE[4 * k +: 4] == 4'(expect_code[k]), "CODE shows the trimmed bank after the trim");

        // Grid of balance, offset and load mismatch
        for (int trial = 0; trial < 8; trial++) begin
            draw_errors(1.3);
            offset = -0.6 + 0.17 * trial;
            load_p = 1.0 + 0.003 * (trial - 3);
            load_n = 1.0 - 0.002 * (trial - 4);
            run_trim(trial % 2, trial % 3 == 0 ? 2 : 8, 0);
            compute_expected();
            check_trim(trial % 2, 0, $sformatf("grid %0d (offset %0.2f LSB)", trial, offset));
        end

        // Clipped searches and the 31/30 and 31/31 cases
        draw_errors(1.0);
        offset = -0.1;
        load_p = 1.0;
        load_n = 1.0;
        error[5] = error[0] + error[1] + error[2] + error[3] + error[4] - 2.05;
        error[6] = -3.0;
        error[7] = 2.5;
        error[8] = -1.84;
        for (int k = 0; k < TRIMMED; k++) write_code(1, k, 8);
        read_code(0, 3, previous[0], flags);
        read_code(0, 4, previous[1], flags);
        run_trim(1, 8, 1);
        compute_expected();
        check(expect_flip_a[0] == 31 && expect_flip_b[0] == 30, "case set up for 31/30");
        check(expect_flip_a[1] == 31 && expect_flip_b[1] == 31, "case set up for 31/31");
        check(expect_flip_a[2] == 0 && expect_flip_b[2] == 0, "case set up for a search clipped at 0");
        check_trim(1, 0, "clipped cases");
        read_code(1, 0, code, flags);
        check(code == 15 && flags == 2'b01, $sformatf("31/30 stores %0d flags %b", code, flags));
        read_code(1, 1, code, flags);
        check(code == 15 && flags == 2'b11, $sformatf("31/31 stores %0d flags %b", code, flags));
        read_code(1, 2, code, flags);
        check(code == 0 && flags == 2'b11, $sformatf("clipped at 0 stores %0d flags %b", code, flags));
        read_code(0, 4, code, flags);
        check(code == previous[1], "write to the other bank while busy is ignored");
        read_code(0, 3, code, flags);
        check(code == previous[0], "bank 0 untouched by a bank 1 trim");

        // A wait of 0 runs as a wait of 1
        draw_errors(1.0);
        offset = 0.2;
        run_trim(0, 0, 0);
        compute_expected();
        check_trim(0, 0, "wait 0");

        // Start while done clears done; a held start does not restart
        @(negedge CLK);
        TRIM_START = 1'b1;
        @(negedge CLK);
        check(TRIM_BUSY && !TRIM_DONE, "a new start clears done");
        repeat (170 * 3 + 5) @(negedge CLK);
        check(!TRIM_BUSY && TRIM_DONE, "a held start does not start again");
        TRIM_START = 1'b0;
        check(onehot_ok, "one of P, N, D per source in every trim");

        $display("%0d passed, %0d failed", passed, failed);
        $finish_and_return(failed == 0 ? 0 : 1);
    end

endmodule
