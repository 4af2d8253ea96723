// Runs the model twice from reset with the same input and counts differing decisions
`timescale 1ns / 1fs

module reset_probe;

    localparam real HALF_PERIOD = 195.3125;
    localparam integer CYCLES = 300;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic chop_en = 1'b0;
    real vin = 0.0;
    logic bit_out;
    logic first_run [0:CYCLES-1];
    integer differences = 0, unknown = 0;

    modulator_model model (
        .clk(clk),
        .rst_n(rst_n),
        .chop_en(chop_en),
        .vin(vin),
        .bit_out(bit_out)
    );

    task automatic run(input bit compare);
        rst_n = 1'b0;
        repeat (3) begin
            #HALF_PERIOD clk = 1'b1;
            #HALF_PERIOD clk = 1'b0;
            if (bit_out !== 1'b0) unknown++;
        end
        rst_n = 1'b1;
        for (int n = 0; n < CYCLES; n++) begin
            vin = 0.2 * $sin(2.0 * 3.14159265358979 * n / 97.0);
            #HALF_PERIOD clk = 1'b1;
            #HALF_PERIOD clk = 1'b0;
            if (bit_out !== 1'b0 && bit_out !== 1'b1) unknown++;
            if (compare && bit_out !== first_run[n]) differences++;
            first_run[n] = bit_out;
        end
    endtask

    initial begin
        chop_en = $test$plusargs("chop");
        run(0);
        run(1);
        $display("differences = %0d", differences);
        $display("unknown = %0d", unknown);
        $finish;
    end

endmodule
