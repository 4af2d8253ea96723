// Top level for ngspice's d_cosim through Icarus in the test-mode deck: the ones counter on the
// modulator's bitstream and a second one on a bitstream of known count, on the same clock, reset
// and start. ngspice runs one Icarus simulation a process, so both counters share this top.
`timescale 1ns / 1ps

module test_cosim (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       bit_in,
    input  logic       known_in,
    output logic [8:0] count,
    output logic       done,
    output logic [8:0] known_count,
    output logic       known_done
);

    ones_counter counter (.clk, .rst_n, .start, .bit_in, .count, .done);

    ones_counter known (.clk, .rst_n, .start, .bit_in(known_in), .count(known_count), .done(known_done));

endmodule
