// Top level for ngspice's d_cosim through Icarus, which needs a timescale.
`timescale 1ns / 1ps

module sinc3_decimator_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    input  logic [1:0]  ratio,
    output logic [21:0] data,
    output logic        valid
);

    sinc3_decimator decimator (
        .clk(clk),
        .rst_n(rst_n),
        .bit_in(bit_in),
        .ratio(ratio),
        .data(data),
        .valid(valid)
    );

endmodule
