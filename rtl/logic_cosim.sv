// Top level for ngspice's d_cosim through Icarus: the ones counter and the sinc3 decimator on the same
// bitstream. ngspice runs one Icarus simulation a process, so both blocks share this top.
`timescale 1ns / 1ps

module logic_cosim (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        bit_in,
    input  logic [1:0]  ratio,
    output logic [8:0]  count,
    output logic        done,
    output logic [21:0] data,
    output logic        valid
);

    ones_counter counter (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .bit_in(bit_in),
        .count(count),
        .done(done)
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
