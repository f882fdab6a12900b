// Trim of both banks by ts_logic around the real-number model, with flip points, codes and curves written out
`timescale 1ns / 1ps

module ts_dac_model_tb;

    localparam real PERIOD = 50.0;
    localparam int TRIMMED = 17;
    localparam int CONDITIONS = 9;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b0;
    logic [9:0]  DIN = '0;
    logic        RANGE = 1'b0;
    logic        REG_WE = 1'b0;
    logic        REG_BANK = 1'b0;
    logic [4:0]  REG_ADDR = '0;
    logic [3:0]  REG_WDATA = '0;
    logic [3:0]  REG_WAIT = 4'd2;
    logic        TRIM_START = 1'b0;
    logic        CMP;
    logic [3:0]  REG_RDATA;
    logic        TRIM_BUSY, TRIM_DONE;
    logic [1:0]  REG_FLAGS;
    logic [22:0] P, N, D;
    logic [67:0] CODE;
    logic        CMPCLK, TRIM, PD, RANGE_SEL;
    real         IOUTP, IOUTN;

    ts_logic dut (.*);

    ts_dac_model model (.*, .RANGE(RANGE_SEL));

    always #(PERIOD / 2) CLK = ~CLK;

    // Flip points as the logic finds them
    int flip [0:1][0:TRIMMED-1][0:1];
    int flips_found [0:1];

    initial begin
        flips_found[0] = 0;
        flips_found[1] = 0;
    end

    always @(posedge CLK)
        if (dut.decide && dut.last_bit) begin
            flip[dut.bank_sel][dut.source][dut.orient] = int'(dut.settled);
            flips_found[dut.bank_sel]++;
        end

    // Trim of one bank
    task automatic run_trim(input bit bank, input int wait_cycles);
        int count, limit;
        @(negedge CLK);
        RANGE = bank;
        @(negedge CLK);
        TRIM_START = 1'b1;
        @(negedge CLK);
        TRIM_START = 1'b0;
        limit = 170 * ((wait_cycles == 0 ? 1 : wait_cycles) + 2) + 20;
        count = 0;
        while (!TRIM_DONE) begin
            if (count == limit) $fatal(1, "trim of bank %0d not done after %0d cycles", bank, limit);
            @(negedge CLK);
            count++;
        end
        if (flips_found[bank] != 2 * TRIMMED)
            $fatal(1, "trim of bank %0d gave %0d flip points, expected %0d", bank, flips_found[bank], 2 * TRIMMED);
    endtask

    // Sequence
    initial begin
        string params_path, out_path;
        real   sense_error;
        int    seed, wait_cycles, out;
        int    codes [0:1][0:TRIMMED-1];
        int    flags [0:1][0:TRIMMED-1];

        if (!$value$plusargs("params=%s", params_path)) $fatal(1, "+params=FILE is required");
        if (!$value$plusargs("out=%s", out_path)) $fatal(1, "+out=FILE is required");
        if (!$value$plusargs("error=%g", sense_error)) sense_error = 0.0;
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("wait=%d", wait_cycles)) wait_cycles = 2;
        if (wait_cycles < 0 || wait_cycles > 15) $fatal(1, "+wait=%0d is outside 0 to 15", wait_cycles);

        model.load_parameters(params_path);
        model.sense_error = sense_error;
        model.noise_seed = seed;
        REG_WAIT = 4'(wait_cycles);

        out = $fopen(out_path, "w");
        if (out == 0) $fatal(1, "cannot write %s", out_path);

        // Reset
        repeat (4) @(negedge CLK);
        RST_N = 1'b1;
        repeat (4) @(negedge CLK);

        // Both banks
        run_trim(0, wait_cycles);
        run_trim(1, wait_cycles);

        // Read back
        for (int bank = 0; bank < 2; bank++)
            for (int k = 0; k < TRIMMED; k++) begin
                @(negedge CLK);
                REG_BANK = bank[0];
                REG_ADDR = 5'(k);
                #1;
                codes[bank][k] = int'(REG_RDATA);
                flags[bank][k] = int'(REG_FLAGS);
            end

        for (int bank = 0; bank < 2; bank++)
            for (int k = 0; k < TRIMMED; k++) $fdisplay(out, "code %0d %0d %0d", bank, k, codes[bank][k]);
        for (int bank = 0; bank < 2; bank++)
            for (int k = 0; k < TRIMMED; k++) $fdisplay(out, "flags %0d %0d %0d", bank, k, flags[bank][k]);
        for (int bank = 0; bank < 2; bank++)
            for (int k = 0; k < TRIMMED; k++)
                for (int orient = 0; orient < 2; orient++)
                    $fdisplay(out, "flip %0d %0d %0d %0d", bank, k, orient, flip[bank][k][orient]);

        // Transfer curves
        // DIN reaches P and N two rising edges after it is set, so the current read at a falling
        // edge belongs to the code set two falling edges before.
        for (int range_index = 0; range_index < 2; range_index++) begin
            @(negedge CLK);
            RANGE = range_index[0];
            repeat (2) @(negedge CLK);
            for (int condition = 0; condition < CONDITIONS; condition++) begin
                model.condition = condition;
                for (int step = 0; step < 1025; step++) begin
                    if (step < 1024) DIN = 10'(step);
                    @(negedge CLK);
                    if (step >= 1)
                        $fdisplay(out, "curve %0d %0d %0d %.9e", range_index, condition, step - 1, IOUTP);
                end
            end
        end

        $fdisplay(out, "end");
        $fclose(out);
        $finish(0);
    end

endmodule
