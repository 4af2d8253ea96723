// Prints the model's injection terms for one input, for the injection tests
`timescale 1ns / 1fs

module injection_probe;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic chop_en = 1'b0;
    real vin = 0.0;
    logic bit_out;
    real source, input_voltage;

    modulator_model model (
        .clk(clk),
        .rst_n(rst_n),
        .chop_en(chop_en),
        .vin(vin),
        .bit_out(bit_out)
    );

    initial begin
        #1;
        if ($value$plusargs("source=%g", source))
            $display("switch_error = %.15e", model.switch_error(source));
        if ($value$plusargs("input=%g", input_voltage))
            $display("injection_error = %.15e", model.injection_error(input_voltage));
        $finish;
    end

endmodule
