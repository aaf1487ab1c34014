// ============================================================================
// offset_cal_cosim.sv   Vector wrapper of offset_cal for d_cosim
// ============================================================================

`timescale 1ns / 1ps

// Single vectors keep the node order fixed in the ngspice instance line.
module offset_cal_cosim (
    input  logic [3:0] inputs,   // {clk, rst_n, pd, comp}
    output logic [7:0] outputs   // {done, en, code[5:0]}
);

    logic [5:0] code;
    logic       en;
    logic       done;

    offset_cal search (
        .clk  (inputs[3]),
        .rst_n(inputs[2]),
        .pd   (inputs[1]),
        .comp (inputs[0]),
        .code (code),
        .en   (en),
        .done (done)
    );

    assign outputs = {done, en, code};

endmodule
