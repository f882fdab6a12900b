// Unit controls, trim banks and trim state machine of the tick-steer DAC.
// In conversion DIN is registered, split into binary and thermometer controls and registered
// again, so every P/N/D line leaves a flip-flop and all of them switch on the same edge.
// A trim searches each trimmed source against the lower sources plus the spare, once on each
// side of the comparator, and stores the rounded mean of the two flip points in the bank that
// RANGE selected at the start.
module ts_logic (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic [9:0]  DIN,
    input  logic        RANGE,
    input  logic        REG_WE,
    input  logic        REG_BANK,
    input  logic [4:0]  REG_ADDR,
    input  logic [3:0]  REG_WDATA,
    output logic [3:0]  REG_RDATA,
    input  logic [3:0]  REG_WAIT,
    input  logic        TRIM_START,
    output logic        TRIM_BUSY,
    output logic        TRIM_DONE,
    output logic [1:0]  REG_FLAGS,
    input  logic        CMP,
    output logic [22:0] P,
    output logic [22:0] N,
    output logic [22:0] D,
    output logic [67:0] CODE,
    output logic        CMPCLK,
    output logic        TRIM,
    output logic        PD,
    output logic        RANGE_SEL
);

    // Source numbering
    localparam int SPARE = 4;
    localparam int HALF = 22;
    localparam int FIRST_TRIMMED = 5;
    localparam int LAST_REFERENCE = 6;
    localparam int TRIMMED = 17;
    localparam logic [4:0] LAST_TRIMMED = 5'd16;
    localparam logic [22:0] DUMP_MASK = 23'b1 << SPARE | 23'b1 << HALF;
    localparam logic [4:0] SEARCH_START = 5'b10000;

    // Reset synchroniser
    logic [1:0] reset_sync;
    logic       rst_n;

    always_ff @(posedge CLK or negedge RST_N)
        if (!RST_N) reset_sync <= 2'b00;
        else reset_sync <= {reset_sync[0], 1'b1};

    assign rst_n = reset_sync[1];

    // The bias follows the pin both ways: it needs no synchronous release, and the bias
    // is up by the time the synchroniser lets the logic go.
    assign PD = ~RST_N;

    // Trim banks
    logic [4*TRIMMED-1:0] code_bank0, code_bank1;
    logic [2*TRIMMED-1:0] flag_bank0, flag_bank1;

    // Trim state
    logic       busy, done, start_last;
    logic       bank_sel, orient;
    logic [4:0] source;
    logic [2:0] bit_index;
    logic [4:0] trial, flip_a;
    logic [4:0] count;
    logic [3:0] wait_cycles;
    logic [9:0] din_q;

    // Code rounding
    function automatic logic [3:0] mean_code(input logic [4:0] a, input logic [4:0] b);
        logic [6:0] quarter;
        quarter = ({2'b00, a} + {2'b00, b} + 7'd3) >> 2;
        return quarter > 7'd15 ? 4'd15 : quarter[3:0];
    endfunction

    function automatic logic clipped(input logic [4:0] g);
        return g == 5'd0 || g == 5'd31;
    endfunction

    // Decision step
    logic       keep, last_bit, decide, start;
    logic [4:0] settled;
    logic [3:0] wait_start;

    // Sources and codes change on edge 0 of a decision, CMPCLK is high from edge W to edge W + 1
    // and the next trial appears on edge W + 2. The latch decides on the rising edge of CMPCLK,
    // about 2 ns after CLK, and holds CMP until its next rising edge. We sample CMP on edge W + 1,
    // a whole cycle later, so the few ns back from the latch never race the sample.
    assign decide = busy && count == {1'b0, wait_cycles};
    assign keep = orient ? CMP : ~CMP;
    assign settled = keep ? trial : trial & ~(5'b00001 << bit_index);
    assign last_bit = bit_index == 3'd0;

    // Only a rising TRIM_START starts, so a start held high does not rerun the trim
    assign start = TRIM_START && !start_last && !busy;

    // A wait of 0 would clock the latch on the edge that moves the sources, so it runs as 1
    assign wait_start = REG_WAIT == 4'd0 ? 4'd1 : REG_WAIT;

    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            code_bank0 <= {TRIMMED{4'd8}};
            code_bank1 <= {TRIMMED{4'd8}};
            flag_bank0 <= '0;
            flag_bank1 <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            start_last <= 1'b0;
            bank_sel <= 1'b0;
            orient <= 1'b0;
            source <= 5'd0;
            bit_index <= 3'd4;
            trial <= SEARCH_START;
            flip_a <= 5'd0;
            count <= 5'd0;
            wait_cycles <= 4'd8;
        end else begin
            start_last <= TRIM_START;

            if (REG_WE && !busy && REG_ADDR <= LAST_TRIMMED) begin
                if (REG_BANK) code_bank1[{REG_ADDR, 2'b00} +: 4] <= REG_WDATA;
                else code_bank0[{REG_ADDR, 2'b00} +: 4] <= REG_WDATA;
            end

            if (start) begin
                busy <= 1'b1;
                done <= 1'b0;
                bank_sel <= RANGE;
                wait_cycles <= wait_start;
                source <= 5'd0;
                orient <= 1'b0;
                bit_index <= 3'd4;
                trial <= SEARCH_START;
                count <= {1'b0, wait_start} + 5'd1;
            end else if (busy) begin
                count <= count > {1'b0, wait_cycles} ? 5'd0 : count + 5'd1;

                if (decide) begin
                    if (!last_bit) begin
                        trial <= settled | 5'b00001 << (bit_index - 3'd1);
                        bit_index <= bit_index - 3'd1;
                    end else if (!orient) begin
                        flip_a <= settled;
                        if (bank_sel) flag_bank1[{source, 1'b0}] <= clipped(settled);
                        else flag_bank0[{source, 1'b0}] <= clipped(settled);
                        orient <= 1'b1;
                        bit_index <= 3'd4;
                        trial <= SEARCH_START;
                    end else begin
                        if (bank_sel) begin
                            code_bank1[{source, 2'b00} +: 4] <= mean_code(flip_a, settled);
                            flag_bank1[{source, 1'b1}] <= clipped(settled);
                        end else begin
                            code_bank0[{source, 2'b00} +: 4] <= mean_code(flip_a, settled);
                            flag_bank0[{source, 1'b1}] <= clipped(settled);
                        end
                        orient <= 1'b0;
                        bit_index <= 3'd4;
                        trial <= SEARCH_START;
                        if (source == LAST_TRIMMED) begin
                            busy <= 1'b0;
                            done <= 1'b1;
                        end else begin
                            source <= source + 5'd1;
                        end
                    end
                end
            end
        end

    // Input register
    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) din_q <= 10'd0;
        else din_q <= DIN;

    // Conversion pattern
    function automatic logic [14:0] thermometer(input logic [3:0] value);
        logic [14:0] units;
        for (int j = 0; j < 15; j++) units[j] = value > 4'(j);
        return units;
    endfunction

    logic [22:0] on;

    assign on = {1'b0, thermometer(din_q[9:6]), din_q[5:4], 1'b0, din_q[3:0]};

    // Trim pattern
    logic [22:0] own_side, reference_side, trim_p, trim_n;
    logic [4:0]  source_index;

    assign source_index = source + 5'(FIRST_TRIMMED);

    // The reference is every source below the one under test, up to b5
    assign own_side = 23'b1 << source_index | {trial[0], 22'b0};
    assign reference_side = (23'b1 << source_index) - 23'b1 & 23'(2 ** (LAST_REFERENCE + 1) - 1);

    assign trim_p = orient ? reference_side : own_side;
    assign trim_n = orient ? own_side : reference_side;

    // Range in use
    // The analog range and the bank of codes follow one select, the trim's range while busy, so a
    // RANGE change during a trim cannot move the currents away from the bank being trimmed.
    logic range_in_use;

    assign range_in_use = busy ? bank_sel : RANGE;

    // Trim codes in use
    logic [4*TRIMMED-1:0] bank_codes, trial_slot, code_in_use;

    assign bank_codes = range_in_use ? code_bank1 : code_bank0;
    assign trial_slot = {{4*TRIMMED-4{1'b0}}, 4'hf} << {source, 2'b00};
    assign code_in_use = busy ? bank_codes & ~trial_slot | {TRIMMED{trial[4:1]}} & trial_slot : bank_codes;

    // Output registers
    always_ff @(posedge CLK or negedge rst_n)
        if (!rst_n) begin
            P <= '0;
            N <= ~DUMP_MASK;
            D <= DUMP_MASK;
            CODE <= {TRIMMED{4'd8}};
            CMPCLK <= 1'b0;
            TRIM <= 1'b0;
        end else begin
            P <= busy ? trim_p : on;
            N <= busy ? trim_n : ~on & ~DUMP_MASK;
            D <= busy ? ~(trim_p | trim_n) : DUMP_MASK;
            CODE <= code_in_use;
            CMPCLK <= busy && count == {1'b0, wait_cycles} - 5'd1;
            TRIM <= busy;
        end

    // Analog range select
    // This register has no reset and CLK runs through reset, so the bias comes out of PD already in
    // the range on the pin. A reset to the 1 mA range would cost a 250 uA user the range-change
    // wake-up after every release.
    always_ff @(posedge CLK)
        RANGE_SEL <= range_in_use;

    // Register port
    assign TRIM_BUSY = busy;
    assign TRIM_DONE = done;
    logic [4*TRIMMED-1:0] read_codes;
    logic [2*TRIMMED-1:0] read_flags;

    assign read_codes = REG_BANK ? code_bank1 : code_bank0;
    assign read_flags = REG_BANK ? flag_bank1 : flag_bank0;
    assign REG_RDATA = REG_ADDR <= LAST_TRIMMED ? read_codes[{REG_ADDR, 2'b00} +: 4] : 4'd0;
    assign REG_FLAGS = REG_ADDR <= LAST_TRIMMED ? read_flags[{REG_ADDR, 1'b0} +: 2] : 2'b00;

endmodule
