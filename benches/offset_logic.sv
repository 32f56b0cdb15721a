// Calibration logic with park inverted for the offset testbench
`timescale 1ns / 1ps

// d_cosim drives every output low at time zero, before Icarus has run. The
// testbench takes park inverted and inverts it again at the bridge, so that park
// is high at the operating point and through reset.
module offset_logic (
    input  logic       cal_clk,
    input  logic       rst_n,
    input  logic       cal_start,
    input  logic       cmp_i,
    input  logic       cmp_q,
    output logic       park_n,
    output logic [6:0] code_i,
    output logic [6:0] code_q,
    output logic       cmp_clk,
    output logic       cal_done
);

    logic park;

    cal_logic logic_core (
        .cal_clk  (cal_clk),
        .rst_n    (rst_n),
        .cal_start(cal_start),
        .cmp_i    (cmp_i),
        .cmp_q    (cmp_q),
        .park     (park),
        .code_i   (code_i),
        .code_q   (code_q),
        .cmp_clk  (cmp_clk),
        .cal_done (cal_done)
    );

    assign park_n = ~park;

endmodule
