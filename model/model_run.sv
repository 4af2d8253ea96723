// Stimulus and bitstream writer around the behavioural model
`timescale 1ns / 1fs

module model_run;

    localparam real HALF_PERIOD = 195.3125;
    localparam real PI = 3.14159265358979323846;
    localparam integer RESET_CYCLES = 4;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic chop_en = 1'b0;
    real vin = 0.0;
    logic bit_out;

    modulator_model model (
        .clk(clk),
        .rst_n(rst_n),
        .chop_en(chop_en),
        .vin(vin),
        .bit_out(bit_out)
    );

    integer cycles, settle, signal_bin, file, all_file;
    real dc_level, amplitude;
    bit is_sine;
    string out_path, all_path;

    function automatic real stimulus(input integer n);
        if (is_sine) return amplitude * $sin(2.0 * PI * signal_bin * n / cycles);
        return dc_level;
    endfunction

    initial begin
        if (!$value$plusargs("cycles=%d", cycles) || cycles < 1)
            $fatal(1, "model_run: +cycles=N is required");
        if (!$value$plusargs("settle=%d", settle) || settle < 0)
            $fatal(1, "model_run: +settle=N is required");
        if (!$value$plusargs("out=%s", out_path))
            $fatal(1, "model_run: +out=PATH is required");

        chop_en = $test$plusargs("chop");

        // stimulus, a DC level or a coherent sine in volts
        is_sine = $value$plusargs("amplitude=%g", amplitude);
        if (is_sine) begin
            if (!$value$plusargs("bin=%d", signal_bin) || signal_bin < 1 || 2 * signal_bin >= cycles)
                $fatal(1, "model_run: a sine needs +bin=K with 0 < K < cycles/2");
            if ($test$plusargs("dc="))
                $fatal(1, "model_run: give either a sine or +dc, not both");
        end else if (!$value$plusargs("dc=%g", dc_level)) begin
            $fatal(1, "model_run: give +dc=VOLTS or +amplitude=VOLTS with +bin=K");
        end

        file = $fopen(out_path, "w");
        if (file == 0)
            $fatal(1, "model_run: cannot write %s", out_path);
        $fdisplay(file, "# modulator bitstream cycles=%0d fs=2560000", cycles);

        // every bit, the settling cycles included, for a decimator that needs them ahead of the record
        all_file = 0;
        if ($value$plusargs("all_out=%s", all_path)) begin
            all_file = $fopen(all_path, "w");
            if (all_file == 0)
                $fatal(1, "model_run: cannot write %s", all_path);
            $fdisplay(all_file, "# modulator bitstream cycles=%0d fs=2560000", settle + cycles);
        end

        // reset
        repeat (RESET_CYCLES) begin
            #HALF_PERIOD clk = 1'b1;
            #HALF_PERIOD clk = 1'b0;
        end
        rst_n = 1'b1;

        // Each input is set half a period ahead of the rising edge that samples it, and the
        // decision of that edge is written at the next falling edge.
        for (integer n = -settle; n < cycles; n++) begin
            vin = stimulus(n);
            #HALF_PERIOD clk = 1'b1;
            #HALF_PERIOD clk = 1'b0;
            if (n >= 0) $fdisplay(file, "%0d", bit_out);
            if (all_file != 0) $fdisplay(all_file, "%0d", bit_out);
        end

        $fclose(file);
        if (all_file != 0) $fclose(all_file);
        $finish;
    end

endmodule
