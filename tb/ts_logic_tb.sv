// Self-checking testbench of ts_logic around the real-number model of the DAC
`timescale 1ns / 1ps

module ts_logic_tb;

    localparam real PERIOD = 50.0;
    localparam int SOURCES = 23;
    localparam int TRIMMED = 17;
    localparam int CONDITIONS = 9;
    localparam logic [22:0] DUMP_MASK = 23'b1 << 4 | 23'b1 << 22;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic [9:0]  DIN = '0;
    logic        RANGE = 1'b0;
    logic        REG_WE = 1'b0;
    logic        REG_BANK = 1'b0;
    logic [4:0]  REG_ADDR = '0;
    logic [3:0]  REG_WDATA = '0;
    logic [3:0]  REG_WAIT = 4'd8;
    logic        TRIM_START = 1'b0;
    logic        CMP;
    logic [3:0]  REG_RDATA;
    logic        TRIM_BUSY, TRIM_DONE;
    logic [1:0]  REG_FLAGS;
    logic [22:0] P, N, D;
    logic [67:0] CODE;
    logic        CMPCLK, TRIM, PD, RANGE_SEL;
    real         IOUTP, IOUTN;

    // The comparator can be held at a level to model a broken sense path
    logic model_cmp;
    bit   cmp_stuck = 1'b0;
    bit   cmp_stuck_value = 1'b0;

    assign CMP = cmp_stuck ? cmp_stuck_value : model_cmp;

    ts_logic dut (.*);

    ts_dac_model model (.P, .N, .D, .CODE, .CMPCLK, .TRIM, .RANGE(RANGE_SEL), .PD, .CMP(model_cmp),
                        .IOUTP, .IOUTN);

    always #(PERIOD / 2) CLK = ~CLK;

    `include "check.svh"

    // Sources in LSB
    // A trimmed source sits 1.875 LSB low at code 0 and its elements add 0.25, 0.5, 1 and 2 LSB; the
    // half-step source is 0.125 LSB. Each range has its own errors, so a trim on the wrong range's
    // currents stores other codes.
    real weight [0:SOURCES-1];
    real error [0:1][0:SOURCES-1];
    real element_error [0:1][0:TRIMMED-1][0:3];
    real offset_lsb [0:1];
    real load_mismatch [0:1][0:1];
    real sense_error_lsb = 0.0;

    initial begin
        for (int i = 0; i < 4; i++) weight[i] = 2.0 ** i;
        weight[4] = 1.0;
        weight[5] = 16.0;
        weight[6] = 32.0;
        for (int i = 7; i < 22; i++) weight[i] = 64.0;
        weight[22] = 0.125;
        for (int r = 0; r < 2; r++) begin
            for (int i = 0; i < SOURCES; i++) error[r][i] = 0.0;
            for (int k = 0; k < TRIMMED; k++)
                for (int b = 0; b < 4; b++) element_error[r][k][b] = 0.0;
            offset_lsb[r] = 0.0;
            load_mismatch[r][0] = 0.0;
            load_mismatch[r][1] = 0.0;
        end
    end

    function automatic real lsb_amps(input int r);
        return r == 0 ? 1.0e-6 : 0.25e-6;
    endfunction

    function automatic real load_ohms(input int r);
        return r == 0 ? 8.0e3 : 32.0e3;
    endfunction

    function automatic bit trimmed(input int i);
        return i >= 5 && i < 22;
    endfunction

    function automatic real element_lsb(input int r, input int k, input int b);
        return 0.25 * 2.0 ** b * (1.0 + element_error[r][k][b]);
    endfunction

    function automatic real source_lsb(input int r, input int i, input int code);
        real sum;
        sum = weight[i] + error[r][i];
        if (trimmed(i)) begin
            sum -= 1.875;
            for (int b = 0; b < 4; b++) if (code[b]) sum += element_lsb(r, i - 5, b);
        end
        return sum;
    endfunction

    // Comparator, on the same terms as the model's: R_P I_P - R_N I_N + offset + side x sense error
    function automatic real offset_volts(input int r);
        return offset_lsb[r] * lsb_amps(r) * load_ohms(r);
    endfunction

    function automatic real sense_error_volts(input int r);
        return sense_error_lsb * lsb_amps(r) * load_ohms(r);
    endfunction

    function automatic bit decision(input int r, input real p_lsb, input real n_lsb, input int side);
        return load_ohms(r) * (1.0 + load_mismatch[r][0]) * p_lsb * lsb_amps(r)
               - load_ohms(r) * (1.0 + load_mismatch[r][1]) * n_lsb * lsb_amps(r)
               + offset_volts(r) + side * sense_error_volts(r) > 0.0;
    endfunction

    // Model parameters
    // Every hold condition carries the trim condition's currents, since the bench judges the logic
    // and not the drift.
    string folder = "build/logic_bench";
    int    parameter_files = 0;

    task automatic load_model(input int r_trim);
        string path;
        int    file;
        path = $sformatf("%s/params_%0d.txt", folder, parameter_files);
        parameter_files++;
        file = $fopen(path, "w");
        if (file == 0) $fatal(1, "cannot write %s", path);
        for (int r = 0; r < 2; r++) begin
            for (int c = 0; c < CONDITIONS; c++) begin
                for (int i = 0; i < SOURCES; i++)
                    $fdisplay(file, "unit %0d %0d %0d %.15e", r, c, i, source_lsb(r, i, 0) * lsb_amps(r));
                for (int k = 0; k < TRIMMED; k++)
                    for (int b = 0; b < 4; b++)
                        $fdisplay(file, "element %0d %0d %0d %0d %.15e", r, c, k, b,
                                  element_lsb(r, k, b) * lsb_amps(r));
            end
            for (int side = 0; side < 2; side++)
                $fdisplay(file, "load %0d %0d %.15e", r, side, load_ohms(r) * (1.0 + load_mismatch[r][side]));
            $fdisplay(file, "offset %0d %.15e", r, offset_volts(r));
            $fdisplay(file, "noise %0d 0.0", r);
        end
        $fclose(file);
        model.load_parameters(path);
        model.sense_error = sense_error_volts(r_trim);
    endtask

    // Settling before each decision
    realtime last_change = 0;
    int cmpclk_count = 0;
    int wait_in_use = 8;

    always @(P or N or D or CODE) last_change = $realtime;

    always @(posedge CMPCLK) begin
        cmpclk_count++;
        check($realtime - last_change >= wait_in_use * PERIOD - 1.0,
              $sformatf("only %0.1f ns of settling before CMPCLK", $realtime - last_change));
    end

    // Exactly one of P, N, D per source at every falling edge
    bit onehot_ok = 1'b1;

    always @(negedge CLK) if (RST_N) begin
        for (int i = 0; i < SOURCES; i++)
            if ({P[i], N[i], D[i]} != 3'b100 && {P[i], N[i], D[i]} != 3'b010 && {P[i], N[i], D[i]} != 3'b001)
                onehot_ok = 1'b0;
    end

    // Range and bank together
    // Outside a trim the analog range and CODE load from one sample of RANGE; during a trim the
    // range stays the trim's. What each rising edge sees is sampled on that edge, and the
    // registers are checked at the falling edge after it.
    int  trim_bank = -1;
    bit  edge_seen = 1'b0;
    bit  busy_at_edge, running_at_edge, range_at_edge;
    logic [67:0] banks_at_edge [0:1];
    int  range_errors = 0;

    always @(posedge CLK) begin
        busy_at_edge = TRIM_BUSY;
        running_at_edge = dut.rst_n;
        range_at_edge = RANGE;
        banks_at_edge[0] = dut.code_bank0;
        banks_at_edge[1] = dut.code_bank1;
        edge_seen = 1'b1;
    end

    always @(negedge CLK) if (edge_seen) begin
        bit wrong;
        if (busy_at_edge) wrong = RANGE_SEL !== trim_bank[0];
        else wrong = RANGE_SEL !== range_at_edge || running_at_edge && CODE !== banks_at_edge[range_at_edge];
        if (wrong) begin
            range_errors++;
            if (range_errors <= 5)
                $display("range select %b, CODE %h at %0t ns (busy %b, RANGE %b, trim bank %0d)", RANGE_SEL,
                         CODE, $time, busy_at_edge, range_at_edge, trim_bank);
        end
    end

    // Independent trim reference
    // The flip points come from a scan of every half step, not from a successive approximation.
    int  expect_code [0:TRIMMED-1];
    int  expect_flip_a [0:TRIMMED-1];
    int  expect_flip_b [0:TRIMMED-1];
    bit [1:0] expect_flags [0:TRIMMED-1];
    real ideal_code [0:TRIMMED-1];

    function automatic real reference_lsb(input int r, input int i);
        real sum;
        sum = 0.0;
        for (int j = 0; j < i && j <= 6; j++) sum += source_lsb(r, j, j >= 5 ? expect_code[j - 5] : 0);
        return sum;
    endfunction

    // Code at which the source, moved along its trim DAC, equals a current
    function automatic real balance_code(input int r, input int i, input real target);
        int low;
        low = 0;
        for (int c = 1; c < 15; c++) if (source_lsb(r, i, c) <= target) low = c;
        return low + (target - source_lsb(r, i, low)) / (source_lsb(r, i, low + 1) - source_lsb(r, i, low));
    endfunction

    task automatic compute_expected(input int r);
        for (int k = 0; k < TRIMMED; k++) begin
            int  i;
            real reference;
            i = k + 5;
            reference = reference_lsb(r, i);
            expect_flip_a[k] = 0;
            expect_flip_b[k] = 0;
            for (int g = 1; g < 32; g++) begin
                real own;
                own = source_lsb(r, i, g / 2) + (g % 2 ? source_lsb(r, 22, 0) : 0.0);
                if (!decision(r, own, reference, 1)) expect_flip_a[k] = g;
                if (decision(r, reference, own, -1)) expect_flip_b[k] = g;
            end
            expect_code[k] = (expect_flip_a[k] + expect_flip_b[k] + 3) / 4;
            if (expect_code[k] > 15) expect_code[k] = 15;
            expect_flags[k] = {expect_flip_b[k] == 0 || expect_flip_b[k] == 31,
                               expect_flip_a[k] == 0 || expect_flip_a[k] == 31};
            ideal_code[k] = balance_code(r, i, reference - sense_error_lsb);
        end
    endtask

    // Pseudo-random numbers with a fixed seed
    int unsigned lcg_state = 32'd12345;

    function automatic real uniform(input real low, input real high);
        lcg_state = lcg_state * 32'd1664525 + 32'd1013904223;
        return low + (high - low) * (lcg_state >> 8) / 16777216.0;
    endfunction

    task automatic draw_errors(input real trimmed_spread);
        for (int r = 0; r < 2; r++) begin
            for (int i = 0; i < 5; i++) error[r][i] = uniform(-0.08, 0.08) * weight[i] ** 0.5;
            for (int i = 5; i < 22; i++) error[r][i] = uniform(-trimmed_spread, trimmed_spread);
            error[r][22] = 0.0;
            for (int k = 0; k < TRIMMED; k++)
                for (int b = 0; b < 4; b++) element_error[r][k][b] = 0.0;
        end
    endtask

    // Balance of each MSB placed at a chosen ideal code, once b4 and b5 are known
    task automatic place_balances(input int r, input real first, input real spacing);
        compute_expected(r);
        for (int k = 2; k < TRIMMED; k++) begin
            real target;
            target = first + spacing * (k - 2) - 0.3;
            target = target - 14.4 * $floor(target / 14.4) + 0.3;
            error[r][k + 5] = reference_lsb(r, k + 5) - weight[k + 5] + 1.875 - 0.25 * target;
        end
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
    // Options: a write to both banks and a RANGE change while busy, and a second TRIM_START
    // pulse while busy.
    localparam int WRITE_WHILE_BUSY = 1;
    localparam int RANGE_WHILE_BUSY = 2;
    localparam int START_WHILE_BUSY = 4;

    int trim_cycles;

    task automatic run_trim(input bit bank, input int wait_cycles, input int options);
        int count, limit;
        @(negedge CLK);
        RANGE = bank;
        REG_WAIT = 4'(wait_cycles);
        load_model(bank);
        wait_in_use = wait_cycles == 0 ? 1 : wait_cycles;
        cmpclk_count = 0;
        trim_bank = bank;
        TRIM_START = 1'b1;
        @(negedge CLK);
        TRIM_START = 1'b0;
        check(TRIM_BUSY && !TRIM_DONE, "busy and not done after the start");
        limit = 170 * (wait_in_use + 2) + 10;
        count = 0;
        while (TRIM_BUSY && count < limit) begin
            if (count == 3) check(TRIM && !PD, "TRIM high and PD low during a trim");
            if (options & WRITE_WHILE_BUSY) begin
                if (count == 100) begin
                    REG_WE = 1'b1;
                    REG_BANK = bank;
                    REG_ADDR = 5'd3;
                    REG_WDATA = 4'd13;
                end
                if (count == 101) begin
                    REG_BANK = !bank;
                    REG_ADDR = 5'd4;
                    REG_WDATA = 4'd13;
                end
                if (count == 102) REG_WE = 1'b0;
            end
            if (options & RANGE_WHILE_BUSY) begin
                if (count == 200) RANGE = !bank;
                if (count == 400) RANGE = bank;
                if (count == 600) RANGE = !bank;
            end
            if (options & START_WHILE_BUSY) TRIM_START = count == 300 || count == 301 || count == 700;
            @(negedge CLK);
            count++;
        end
        TRIM_START = 1'b0;
        trim_cycles = count;
        check(count == 170 * (wait_in_use + 2),
              $sformatf("trim took %0d cycles, expected %0d", count, 170 * (wait_in_use + 2)));
        check(cmpclk_count == 170, $sformatf("%0d CMPCLK pulses, expected 170", cmpclk_count));
        @(negedge CLK);
        check(TRIM_DONE && !TRIM_BUSY && !TRIM && !CMPCLK, "done, not busy, TRIM low after a trim");
        RANGE = bank;
        trim_bank = -1;
        @(negedge CLK);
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
                if (exact_nearest && (ideal_code[k] - $floor(ideal_code[k]) - 0.5 > 0.02
                                      || ideal_code[k] - $floor(ideal_code[k]) - 0.5 < -0.02))
                    check(code == $rtoi($floor(ideal_code[k] + 0.5)),
                          $sformatf("%s source %0d: code %0d, nearest to %0.3f", name, k, code, ideal_code[k]));
            end
        end
        $display("%s: worst residual %0.3f code steps (source %0d), %0d cycles", name, worst, worst_case,
                 trim_cycles);
    endtask

    task automatic trim_and_check(input bit bank, input int wait_cycles, input int options,
                                  input bit exact_nearest, input string name);
        run_trim(bank, wait_cycles, options);
        compute_expected(bank);
        check_trim(bank, exact_nearest, name);
    endtask

    // Sequence
    initial begin
        int code;
        bit [1:0] flags;
        int previous [0:1];
        int last_code;
        bit x_free;

        void'($value$plusargs("folder=%s", folder));
        load_model(0);

        // Reset values
        // RST_N falls after time 0, so the asynchronous resets see an edge
        #1;
        RST_N = 1'b0;
        #(PERIOD * 2.3 - 1);
        x_free = (^{P, N, D, CODE, CMPCLK, TRIM, PD, RANGE_SEL, TRIM_BUSY, TRIM_DONE, REG_RDATA, REG_FLAGS}) !== 1'bx;
        check(x_free, "unknown output during reset");
        check(PD && P == '0 && N == ~DUMP_MASK && D == DUMP_MASK && CODE == {TRIMMED{4'd8}}
              && !CMPCLK && !TRIM && !TRIM_BUSY && !TRIM_DONE && RANGE_SEL == RANGE, "reset values of the outputs");
        RANGE = 1'b1;
        @(negedge CLK);
        check(RANGE_SEL, "the range select follows RANGE through reset");
        RANGE = 1'b0;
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
            check(RANGE_SEL == bank, $sformatf("range select %0d one edge after RANGE %0d", RANGE_SEL, bank));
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

        // Output currents of the model at a code, both ranges
        for (int bank = 0; bank < 2; bank++) begin
            real expected;
            @(negedge CLK);
            RANGE = bank;
            DIN = 10'd700;
            repeat (3) @(negedge CLK);
            expected = 0.0;
            for (int i = 0; i < 22; i++)
                if (expected_on(700) >> i & 1)
                    expected += source_lsb(bank, i, trimmed(i) ? int'(CODE[4 * (i - 5) +: 4]) : 0);
            check(IOUTP - expected * lsb_amps(bank) < 1.0e-12 && expected * lsb_amps(bank) - IOUTP < 1.0e-12,
                  $sformatf("IOUTP %g at code 700 on range %0d, expected %g", IOUTP, bank,
                            expected * lsb_amps(bank)));
        end
        DIN = 10'd0;

        // Balances on a grid with no offset: the stored code is the nearest code
        for (int k = 0; k < TRIMMED; k++) begin
            write_code(0, k, 8);
            write_code(1, k, 8);
        end
        for (int trial = 0; trial < 4; trial++) begin
            draw_errors(1.2);
            place_balances(trial % 2, 0.0637 + 0.2 * trial, 7.95 - 0.3 * trial);
            trim_and_check(trial % 2, trial == 1 ? 3 : 2, 0, 1, $sformatf("balance grid %0d", trial));
        end
        for (int k = 0; k < TRIMMED; k++) begin
            read_code(1, k, code, flags);
            check(code == expect_code[k], "bank 1 holds its trim after a later bank 0 trim");
        end
        @(negedge CLK);
        RANGE = 1'b1;
        repeat (2) @(negedge CLK);
        for (int k = 0; k < TRIMMED; k++)
            check(CODE[4 * k +: 4] == 4'(expect_code[k]), "CODE shows the trimmed bank after the trim");

        // A balance of 7.95 steps stores 8
        draw_errors(1.0);
        place_balances(0, 7.95, 0.0);
        trim_and_check(0, 2, 0, 1, "balance 7.95");
        read_code(0, 2, code, flags);
        check(code == 8, $sformatf("a balance of 7.95 steps stores %0d", code));

        // Balance, offset and load mismatch
        for (int trial = 0; trial < 8; trial++) begin
            draw_errors(1.3);
            for (int r = 0; r < 2; r++) begin
                offset_lsb[r] = -0.6 + 0.17 * trial;
                load_mismatch[r][0] = 0.003 * (trial - 3);
                load_mismatch[r][1] = -0.002 * (trial - 4);
            end
            trim_and_check(trial % 2, trial % 3 == 0 ? 2 : 8, 0, 0,
                           $sformatf("grid %0d (offset %0.2f LSB)", trial, offset_lsb[0]));
        end

        // Trim elements off their weights and a sense error on the side of the source under test
        draw_errors(1.1);
        for (int r = 0; r < 2; r++)
            for (int k = 0; k < TRIMMED; k++)
                for (int b = 0; b < 4; b++) element_error[r][k][b] = uniform(-0.02, 0.02);
        sense_error_lsb = 0.13;
        trim_and_check(1, 2, 0, 0, "element errors, sense error +0.13 LSB");
        sense_error_lsb = -0.13;
        trim_and_check(0, 2, 0, 0, "element errors, sense error -0.13 LSB");
        sense_error_lsb = 0.0;

        // Clipped searches and the 31/30 and 31/31 cases, with writes, RANGE changes and starts while busy
        draw_errors(1.0);
        for (int r = 0; r < 2; r++) begin
            offset_lsb[r] = -0.1;
            load_mismatch[r][0] = 0.0;
            load_mismatch[r][1] = 0.0;
        end
        error[1][5] = error[1][0] + error[1][1] + error[1][2] + error[1][3] + error[1][4] - 2.05;
        error[1][6] = -3.0;
        error[1][7] = 2.5;
        error[1][8] = -1.84;
        for (int k = 0; k < TRIMMED; k++) write_code(1, k, 8);
        read_code(0, 3, previous[0], flags);
        read_code(0, 4, previous[1], flags);
        run_trim(1, 8, WRITE_WHILE_BUSY | RANGE_WHILE_BUSY | START_WHILE_BUSY);
        compute_expected(1);
        check(expect_flip_a[0] == 31 && expect_flip_b[0] == 30, "case set up for 31/30");
        check(expect_flip_a[1] == 31 && expect_flip_b[1] == 31, "case set up for 31/31");
        check(expect_flip_a[2] == 0 && expect_flip_b[2] == 0, "case set up for a search clipped at 0");
        check_trim(1, 0, "clipped cases, RANGE and TRIM_START toggled while busy");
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

        // The same on the 1 mA range, so the RANGE change goes the other way
        draw_errors(1.2);
        for (int r = 0; r < 2; r++) offset_lsb[r] = 0.25;
        trim_and_check(0, 3, RANGE_WHILE_BUSY | START_WHILE_BUSY, 0, "RANGE and TRIM_START toggled, bank 0");

        // RANGE changed after a trim: the range and the bank move on the same edge
        for (int step = 0; step < 6; step++) begin
            @(negedge CLK);
            RANGE = step % 2 == 0;
        end
        @(negedge CLK);
        RANGE = 1'b0;

        // A wait of 0 runs as a wait of 1
        draw_errors(1.0);
        for (int r = 0; r < 2; r++) offset_lsb[r] = 0.2;
        trim_and_check(0, 0, 0, 0, "wait 0");

        // Comparator stuck at either level: every search clips, the trim still ends
        for (int level = 0; level < 2; level++) begin
            cmp_stuck = 1'b1;
            cmp_stuck_value = level[0];
            run_trim(level[0], 2, 0);
            cmp_stuck = 1'b0;
            for (int k = 0; k < TRIMMED; k++) begin
                read_code(level[0], k, code, flags);
                check(code == 8 && flags == 2'b11,
                      $sformatf("comparator stuck at %0d: source %0d stores %0d flags %b", level, k, code, flags));
            end
        end

        // Start while done clears done; a held start does not restart
        @(negedge CLK);
        RANGE = 1'b0;
        REG_WAIT = 4'd1;
        wait_in_use = 1;
        trim_bank = 0;
        TRIM_START = 1'b1;
        @(negedge CLK);
        check(TRIM_BUSY && !TRIM_DONE, "a new start clears done");
        repeat (170 * 3 + 5) @(negedge CLK);
        check(!TRIM_BUSY && TRIM_DONE, "a held start does not start again");
        TRIM_START = 1'b0;
        trim_bank = -1;
        check(onehot_ok, "one of P, N, D per source in every trim");
        check(range_errors == 0, $sformatf("%0d edges where the range select or CODE left its bank", range_errors));

        $display("%0d checks passed", passed);
        $display("failures = %0d", failed);
        $finish(0);
    end

endmodule
