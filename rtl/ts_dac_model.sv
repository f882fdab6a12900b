`timescale 1ns / 1ps

// Real-number model of the analog part of tick-steer: sources, trim DACs, sense loads and latch.
// Each source carries its measured current with every trim element off, plus the measured
// elements its trim code switches in, at the supply and temperature that condition selects, and
// each output is the sum of the sources steered to it. The comparator always decides on the
// currents of the trim condition through the two sense loads, with its offset, a sense error that
// follows the source under test, and decision noise.
module ts_dac_model (
    input  logic [22:0] P,
    input  logic [22:0] N,
    input  logic [22:0] D,
    input  logic [67:0] CODE,
    input  logic        CMPCLK,
    input  logic        TRIM,
    input  logic        RANGE,
    input  logic        PD,
    output logic        CMP,
    output real         IOUTP,
    output real         IOUTN
);

    // Source numbering and conditions
    localparam int SOURCES = 23;
    localparam int TRIMMED = 17;
    localparam int FIRST_TRIMMED = 5;
    localparam int HALF = 22;
    localparam int BITS = 4;
    localparam int RANGES = 2;
    localparam int CONDITIONS = 9;
    localparam int TRIM_CONDITION = 4;

    // Measured parameters
    real unit [0:RANGES-1][0:CONDITIONS-1][0:SOURCES-1];
    real element [0:RANGES-1][0:CONDITIONS-1][0:TRIMMED-1][0:BITS-1];
    real load [0:RANGES-1][0:1];
    real offset [0:RANGES-1];
    real noise_rms [0:RANGES-1];

    // Set by the bench
    int  condition = TRIM_CONDITION;
    real sense_error = 0.0;
    int  noise_seed = 1;

    // Source currents
    function automatic real current(input int range_index, input int condition_index, input int i);
        real sum;
        sum = unit[range_index][condition_index][i];
        if (i >= FIRST_TRIMMED && i < HALF)
            for (int b = 0; b < BITS; b++)
                if (CODE[BITS * (i - FIRST_TRIMMED) + b])
                    sum += element[range_index][condition_index][i - FIRST_TRIMMED][b];
        return sum;
    endfunction

    function automatic real side_current(input logic [22:0] side_on, input int range_index,
                                         input int condition_index);
        real sum;
        sum = 0.0;
        for (int i = 0; i < SOURCES; i++)
            if (side_on[i]) sum += current(range_index, condition_index, i);
        return sum;
    endfunction

    // Outputs
    // The outputs add up sums of the sources taken two at a time, rebuilt whenever the codes, range
    // or condition change. Summing the 23 sources one by one at every code took about ten seconds
    // of CPU in Icarus over the 18,432 codes of the trim bench's curves.
    localparam int PAIRS = 12;

    real present [0:SOURCES-1];
    real pair_sum [0:PAIRS-1][0:3];
    int  loads_done = 0;
    int  rebuilds = 0;

    always @(CODE or RANGE or condition or loads_done) begin
        if (condition < 0 || condition >= CONDITIONS)
            $fatal(1, "ts_dac_model: condition %0d out of range 0 to %0d", condition, CONDITIONS - 1);
        for (int i = 0; i < SOURCES; i++) present[i] = current(int'(RANGE), condition, i);
        for (int pair = 0; pair < PAIRS; pair++) begin
            pair_sum[pair][0] = 0.0;
            pair_sum[pair][1] = present[2 * pair];
            pair_sum[pair][2] = 2 * pair + 1 < SOURCES ? present[2 * pair + 1] : 0.0;
            pair_sum[pair][3] = pair_sum[pair][1] + pair_sum[pair][2];
        end
        rebuilds++;
    end

    function automatic real output_current(input logic [22:0] side_on);
        return pair_sum[0][side_on[1:0]] + pair_sum[1][side_on[3:2]] + pair_sum[2][side_on[5:4]]
               + pair_sum[3][side_on[7:6]] + pair_sum[4][side_on[9:8]] + pair_sum[5][side_on[11:10]]
               + pair_sum[6][side_on[13:12]] + pair_sum[7][side_on[15:14]] + pair_sum[8][side_on[17:16]]
               + pair_sum[9][side_on[19:18]] + pair_sum[10][side_on[21:20]] + pair_sum[11][{1'b0, side_on[22]}];
    endfunction

    always @(P or N or PD or rebuilds)
        if (PD) begin
            IOUTP = 0.0;
            IOUTN = 0.0;
        end else begin
            IOUTP = output_current(P);
            IOUTN = output_current(N);
        end

    // Latch
    // The noise sequence starts from noise_seed at the first decision, so the bench sets the
    // seed before the first CMPCLK and every run with that seed draws the same noise.
    int noise_state;
    bit noise_started = 1'b0;

    initial CMP = 1'b0;

    always @(posedge CMPCLK) if (TRIM) begin
        int  range_index, side;
        real current_p, current_n, noise, sense;

        range_index = int'(RANGE);
        current_p = side_current(P, range_index, TRIM_CONDITION);
        current_n = side_current(N, range_index, TRIM_CONDITION);

        // Source under test
        side = 0;
        for (int i = 0; i < HALF; i++)
            if (P[i]) side = 1;
            else if (N[i]) side = -1;

        if (!noise_started) begin
            noise_state = noise_seed;
            noise_started = 1'b1;
        end

        // $dist_normal returns an integer, so it draws with a deviation of 10^6 and is scaled back
        noise = noise_rms[range_index] * $dist_normal(noise_state, 0, 1000000) / 1.0e6;

        sense = load[range_index][0] * current_p - load[range_index][1] * current_n + offset[range_index]
                + side * sense_error + noise;
        CMP <= sense > 0.0;
    end

    // Parameter file
    task automatic fail_file(input string path, input int line_number, input string message);
        $fatal(1, "ts_dac_model: %s line %0d: %s", path, line_number, message);
    endtask

    task automatic load_parameters(input string path);
        int    file, line_number, fields;
        int    range_index, condition_index, index, bit_index;
        real   value;
        string line, keyword, rest;
        bit    unit_seen [0:RANGES-1][0:CONDITIONS-1][0:SOURCES-1];
        bit    element_seen [0:RANGES-1][0:CONDITIONS-1][0:TRIMMED-1][0:BITS-1];
        bit    load_seen [0:RANGES-1][0:1];
        bit    offset_seen [0:RANGES-1];
        bit    noise_seen [0:RANGES-1];

        // Nothing seen yet
        for (int r = 0; r < RANGES; r++) begin
            for (int c = 0; c < CONDITIONS; c++) begin
                for (int i = 0; i < SOURCES; i++) unit_seen[r][c][i] = 1'b0;
                for (int k = 0; k < TRIMMED; k++)
                    for (int b = 0; b < BITS; b++) element_seen[r][c][k][b] = 1'b0;
            end
            load_seen[r][0] = 1'b0;
            load_seen[r][1] = 1'b0;
            offset_seen[r] = 1'b0;
            noise_seen[r] = 1'b0;
        end

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "ts_dac_model: cannot open parameter file %s", path);

        // Entries
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            keyword = "";
            void'($sscanf(line, "%s", keyword));
            if (keyword == "" || keyword[0] == "#") continue;

            // Each format ends in a string field that catches anything after the entry
            if (keyword == "unit") begin
                fields = $sscanf(line, "%s %d %d %d %g %s", keyword, range_index, condition_index, index,
                                 value, rest);
                if (fields != 5) fail_file(path, line_number, "cannot parse the unit entry");
                if (range_index < 0 || range_index >= RANGES || condition_index < 0
                    || condition_index >= CONDITIONS || index < 0 || index >= SOURCES)
                    fail_file(path, line_number, "index out of range");
                if (unit_seen[range_index][condition_index][index])
                    fail_file(path, line_number, "entry given twice");
                unit_seen[range_index][condition_index][index] = 1'b1;
                unit[range_index][condition_index][index] = value;
            end else if (keyword == "element") begin
                fields = $sscanf(line, "%s %d %d %d %d %g %s", keyword, range_index, condition_index, index,
                                 bit_index, value, rest);
                if (fields != 6) fail_file(path, line_number, "cannot parse the element entry");
                if (range_index < 0 || range_index >= RANGES || condition_index < 0
                    || condition_index >= CONDITIONS || index < 0 || index >= TRIMMED || bit_index < 0
                    || bit_index >= BITS)
                    fail_file(path, line_number, "index out of range");
                if (element_seen[range_index][condition_index][index][bit_index])
                    fail_file(path, line_number, "entry given twice");
                element_seen[range_index][condition_index][index][bit_index] = 1'b1;
                element[range_index][condition_index][index][bit_index] = value;
            end else if (keyword == "load") begin
                fields = $sscanf(line, "%s %d %d %g %s", keyword, range_index, index, value, rest);
                if (fields != 4) fail_file(path, line_number, "cannot parse the load entry");
                if (range_index < 0 || range_index >= RANGES || index < 0 || index > 1)
                    fail_file(path, line_number, "index out of range");
                if (load_seen[range_index][index]) fail_file(path, line_number, "entry given twice");
                load_seen[range_index][index] = 1'b1;
                load[range_index][index] = value;
            end else if (keyword == "offset" || keyword == "noise") begin
                fields = $sscanf(line, "%s %d %g %s", keyword, range_index, value, rest);
                if (fields != 3) fail_file(path, line_number, {"cannot parse the ", keyword, " entry"});
                if (range_index < 0 || range_index >= RANGES) fail_file(path, line_number, "index out of range");
                if (keyword == "offset") begin
                    if (offset_seen[range_index]) fail_file(path, line_number, "entry given twice");
                    offset_seen[range_index] = 1'b1;
                    offset[range_index] = value;
                end else begin
                    if (noise_seen[range_index]) fail_file(path, line_number, "entry given twice");
                    noise_seen[range_index] = 1'b1;
                    noise_rms[range_index] = value;
                end
            end else begin
                fail_file(path, line_number, {"unknown keyword ", keyword});
            end
        end
        $fclose(file);

        // Completeness
        for (int r = 0; r < RANGES; r++) begin
            for (int c = 0; c < CONDITIONS; c++) begin
                for (int i = 0; i < SOURCES; i++)
                    if (!unit_seen[r][c][i])
                        $fatal(1, "ts_dac_model: %s has no entry unit %0d %0d %0d", path, r, c, i);
                for (int k = 0; k < TRIMMED; k++)
                    for (int b = 0; b < BITS; b++)
                        if (!element_seen[r][c][k][b])
                            $fatal(1, "ts_dac_model: %s has no entry element %0d %0d %0d %0d", path, r, c, k, b);
            end
            for (int side = 0; side < 2; side++)
                if (!load_seen[r][side]) $fatal(1, "ts_dac_model: %s has no entry load %0d %0d", path, r, side);
            if (!offset_seen[r]) $fatal(1, "ts_dac_model: %s has no entry offset %0d", path, r);
            if (!noise_seen[r]) $fatal(1, "ts_dac_model: %s has no entry noise %0d", path, r);
        end

        loads_done++;
    endtask

endmodule
