// sinc3 decimator of the bitstream, a Hogenauer cascade of three integrators at the clock
// rate and three combs at the output rate, 22 bits wide in modulo arithmetic. The word put
// out with valid at clock edge e covers the bits sampled at edges e - 3R + 1 to e - 2 with the
// sinc3 weights, so its newest bit is two edges old. ratio is taken at an output boundary, after
// the word that ends there, and ratio 3 holds data with valid low. valid stays low for the two
// words after reset, a ratio change or leaving ratio 3, so the first valid word covers exactly
// the 3R - 2 edges after the event, and data changes only with valid.
`timescale 1ns / 1ps

module sinc3_decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        bit_in,
    input  logic [1:0]  ratio,
    output logic [21:0] data,
    output logic        valid
);

    localparam int WIDTH = 22;
    localparam logic [1:0] HOLD = 2'd3;
    localparam logic [1:0] DEFAULT_RATIO = 2'd1;
    localparam logic [1:0] FLUSH_WORDS = 2'd2;

    logic [WIDTH-1:0] integrator1, integrator2, integrator3;
    logic [WIDTH-1:0] delay1, delay2, delay3;
    logic [WIDTH-1:0] sample, comb1, comb2, comb3;
    logic [1:0] active;
    logic [1:0] flush;
    logic [6:0] phase;
    logic [6:0] last_phase;
    logic word_edge;
    logic boundary;

    // output period
    always_comb begin
        case (active)
            2'd0: last_phase = 7'd31;
            2'd2: last_phase = 7'd127;
            default: last_phase = 7'd63;
        endcase
    end

    assign word_edge = (active != HOLD) && (phase == last_phase);
    assign boundary = word_edge || (active == HOLD);

    // The combs take the third integrator's next state, which saves a cycle of latency.
    assign sample = integrator3 + integrator2;
    assign comb1 = sample - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    // integrators
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + {{(WIDTH - 1){1'b0}}, bit_in};
            integrator2 <= integrator2 + integrator1;
            integrator3 <= sample;
        end
    end

    // combs and output word
    // Every edge of ratio 3 is a boundary and the combs step on it too, so the sample taken on
    // the edge that leaves ratio 3 starts the new ratio's history.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            data <= '0;
            valid <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (boundary) begin
                delay1 <= sample;
                delay2 <= comb1;
                delay3 <= comb2;
            end
            if (word_edge && flush == 2'd0) begin
                data <= comb3;
                valid <= 1'b1;
            end
        end
    end

    // ratio, output counter and flush
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            active <= DEFAULT_RATIO;
            flush <= FLUSH_WORDS;
            phase <= '0;
        end else if (boundary) begin
            active <= ratio;
            phase <= '0;
            if (ratio != active) flush <= FLUSH_WORDS;
            else if (word_edge && flush != 2'd0) flush <= flush - 2'd1;
        end else begin
            phase <= phase + 7'd1;
        end
    end

endmodule
