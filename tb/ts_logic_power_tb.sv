// Gate-level run of the synthesised ts_logic for its Liberty power
`timescale 1ps / 1ps

module ts_logic_power_tb;

    logic [28:0] inputs = '0;
    logic        released = 1'b0;
    logic [3:0]  REG_RDATA;
    logic        TRIM_BUSY, TRIM_DONE;
    logic [1:0]  REG_FLAGS;
    logic [22:0] P, N, D;
    logic [67:0] CODE;
    logic        CMPCLK, TRIM, PD, RANGE_SEL;

    // RST_N is held low for the first 10 ns, so every flip-flop starts from its reset value as in
    // the d_cosim model, whose synchroniser powers up cleared. The comparator is not clocked in
    // conversion, so CMP rests low.
    initial #10000 released = 1'b1;

    ts_logic dut (
        .CLK        (inputs[0]),
        .RST_N      (inputs[1] && released),
        .DIN        (inputs[11:2]),
        .RANGE      (inputs[12]),
        .REG_WE     (inputs[13]),
        .REG_BANK   (inputs[14]),
        .REG_ADDR   (inputs[19:15]),
        .REG_WDATA  (inputs[23:20]),
        .REG_WAIT   (inputs[27:24]),
        .TRIM_START (inputs[28]),
        .CMP        (1'b0),
        .REG_RDATA, .TRIM_BUSY, .TRIM_DONE, .REG_FLAGS,
        .P, .N, .D, .CODE, .CMPCLK, .TRIM, .PD, .RANGE_SEL
    );

    string  stimulus, vcd;
    longint from_ps, to_ps;
    int     handle;

    initial begin
        if (!$value$plusargs("stimulus=%s", stimulus) || !$value$plusargs("vcd=%s", vcd)
            || !$value$plusargs("from_ps=%d", from_ps) || !$value$plusargs("to_ps=%d", to_ps))
            $fatal(1, "usage: +stimulus=FILE +vcd=FILE +from_ps=N +to_ps=N");
        if (from_ps < 1 || to_ps <= from_ps)
            $fatal(1, "window %0d to %0d ps is empty", from_ps, to_ps);
        handle = $fopen(stimulus, "r");
        if (handle == 0)
            $fatal(1, "cannot read %s", stimulus);

        fork
            apply_stimulus();
            dump_window();
        join
    end

    task automatic apply_stimulus();
        longint      at_ps;
        logic [28:0] value;

        while (!$feof(handle)) begin
            if ($fscanf(handle, "%d %b\n", at_ps, value) != 2)
                $fatal(1, "unreadable line in %s", stimulus);
            if (at_ps < $time)
                $fatal(1, "time %0d ps in %s runs backwards", at_ps, stimulus);
            #(at_ps - $time);
            inputs = value;
        end
        $fatal(1, "%s ends at %0d ps, before the window does", stimulus, $time);
    endtask

    // We dump from a picosecond before the window, so the clock edge at its start counts and
    // the one at its end does not, as in the analog average.
    task automatic dump_window();
        #(from_ps - 1);
        $dumpfile(vcd);
        $dumpvars(0, dut);
        #(to_ps - from_ps);
        $dumpflush;
        $finish;
    endtask

endmodule
