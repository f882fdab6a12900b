// ts_logic for ngspice d_cosim, with its ports packed into vectors
//
// The d_cosim shim takes the first node of a port as the vector's top stored bit and cannot
// pass a port wider than 32 bits. So the vectors are ascending, which puts bit k on node k, and
// the 149 output bits go out as five ports of 30 or fewer, in declaration order.

/* verilator lint_off ASCRANGE */
module ts_logic_cosim (
    input  logic [0:29] din_v,
    output logic [0:29] dout_v0,
    output logic [0:29] dout_v1,
    output logic [0:29] dout_v2,
    output logic [0:29] dout_v3,
    output logic [0:28] dout_v4
);
/* verilator lint_on ASCRANGE */

    logic [29:0]  din;
    logic [148:0] dout;

    // Bit order
    for (genvar k = 0; k < 30; k++) begin : bit_map
        assign din[k] = din_v[k];
        assign dout_v0[k] = dout[k];
        assign dout_v1[k] = dout[30 + k];
        assign dout_v2[k] = dout[60 + k];
        assign dout_v3[k] = dout[90 + k];
    end

    for (genvar k = 0; k < 29; k++) begin : last_bits
        assign dout_v4[k] = dout[120 + k];
    end

    ts_logic core (
        .CLK        (din[0]),
        .RST_N      (din[1]),
        .DIN        (din[11:2]),
        .RANGE      (din[12]),
        .REG_WE     (din[13]),
        .REG_BANK   (din[14]),
        .REG_ADDR   (din[19:15]),
        .REG_WDATA  (din[23:20]),
        .REG_WAIT   (din[27:24]),
        .TRIM_START (din[28]),
        .CMP        (din[29]),
        .P          (dout[22:0]),
        .N          (dout[45:23]),
        .D          (dout[68:46]),
        .CODE       (dout[136:69]),
        .CMPCLK     (dout[137]),
        .TRIM       (dout[138]),
        .PD         (dout[139]),
        .REG_RDATA  (dout[143:140]),
        .TRIM_BUSY  (dout[144]),
        .TRIM_DONE  (dout[145]),
        .REG_FLAGS  (dout[147:146]),
        .RANGE_SEL  (dout[148])
    );

endmodule
