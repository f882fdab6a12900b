// Reset test of ts_logic: no output may stay unknown once RST_N has been held low with CLK running
`timescale 1ns / 1ps

module ts_logic_reset_tb;

    localparam real PERIOD = 50.0;
    localparam int OUTPUT_BITS = 149;

    logic        CLK = 1'b0;
    logic        RST_N = 1'b1;
    logic [9:0]  DIN = 10'd0;
    logic        RANGE = 1'b1;
    logic        REG_WE = 1'b0;
    logic        REG_BANK = 1'b1;
    logic [4:0]  REG_ADDR = 5'd16;
    logic [3:0]  REG_WDATA = 4'd0;
    logic [3:0]  REG_WAIT = 4'd8;
    logic        TRIM_START = 1'b0;
    logic        CMP = 1'b0;
    logic [3:0]  REG_RDATA;
    logic        TRIM_BUSY, TRIM_DONE;
    logic [1:0]  REG_FLAGS;
    logic [22:0] P, N, D;
    logic [67:0] CODE;
    logic        CMPCLK, TRIM, PD, RANGE_SEL;

    ts_logic dut (.*);

    always #(PERIOD / 2) CLK = ~CLK;

    // Unknown bits
    // Each bit is compared on its own, since $isunknown of a wide concatenation misreported known
    // values in this simulator.
    logic [OUTPUT_BITS-1:0] outputs;
    logic [OUTPUT_BITS-1:0] ever_unknown = '0;

    assign outputs = {P, N, D, CODE, CMPCLK, TRIM, PD, RANGE_SEL, TRIM_BUSY, TRIM_DONE, REG_RDATA, REG_FLAGS};

    task automatic sample(input string where);
        int count;
        count = 0;
        for (int b = 0; b < OUTPUT_BITS; b++)
            if (outputs[b] === 1'bx || outputs[b] === 1'bz) begin
                ever_unknown[b] = 1'b1;
                count++;
            end
        if (count > 0) $display("%0d output bits unknown %s", count, where);
    endtask

    // Names of the unknown bits
    function automatic string bit_name(input int b);
        if (b < 2) return $sformatf("REG_FLAGS[%0d]", b);
        if (b < 6) return $sformatf("REG_RDATA[%0d]", b - 2);
        if (b == 6) return "TRIM_DONE";
        if (b == 7) return "TRIM_BUSY";
        if (b == 8) return "RANGE_SEL";
        if (b == 9) return "PD";
        if (b == 10) return "TRIM";
        if (b == 11) return "CMPCLK";
        if (b < 80) return $sformatf("CODE[%0d]", b - 12);
        if (b < 103) return $sformatf("D[%0d]", b - 80);
        if (b < 126) return $sformatf("N[%0d]", b - 103);
        return $sformatf("P[%0d]", b - 126);
    endfunction

    initial begin
        int total;

        // Power-up: every register unknown, RST_N asserted, CLK running
        #1;
        RST_N = 1'b0;
        #1;
        repeat (2) @(negedge CLK);
        sample("after two clock edges in reset");
        repeat (2) @(negedge CLK);
        sample("after four clock edges in reset");

        // Release, then conversion codes and a register read
        RST_N = 1'b1;
        repeat (4) @(negedge CLK);
        sample("four cycles after the release");
        DIN = 10'd700;
        REG_ADDR = 5'd3;
        repeat (3) @(negedge CLK);
        sample("in conversion");

        // Assert again between clock edges
        #(PERIOD * 0.2);
        RST_N = 1'b0;
        #1;
        sample("just after an assertion between edges");
        repeat (2) @(negedge CLK);
        sample("two clock edges into the second reset");

        total = 0;
        for (int b = 0; b < OUTPUT_BITS; b++)
            if (ever_unknown[b]) begin
                total++;
                if (total <= 20) $display("unknown: %s", bit_name(b));
            end
        $display("unknown_outputs = %0d", total);
        $finish(0);
    end

endmodule
