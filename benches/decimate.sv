// The sinc3 decimator's RTL on a bitstream file, for the model's SNDR after decimation
`timescale 1ns / 1ps

module decimate;

    localparam real PERIOD = 390.625;
    localparam int RESET_CYCLES = 4;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic bit_in = 1'b0;
    logic [1:0] ratio;
    logic [21:0] data;
    logic valid;

    sinc3_decimator decimator (
        .clk(clk),
        .rst_n(rst_n),
        .bit_in(bit_in),
        .ratio(ratio),
        .data(data),
        .valid(valid)
    );

    integer ratio_code, bits_file, words_file, status, value, clocked;
    string bits_path, words_path, header;

    initial begin
        if (!$value$plusargs("ratio=%d", ratio_code) || ratio_code < 0 || ratio_code > 2)
            $fatal(1, "decimate: +ratio=0, 1 or 2 is required");
        if (!$value$plusargs("bits=%s", bits_path) || !$value$plusargs("words=%s", words_path))
            $fatal(1, "decimate: +bits=PATH and +words=PATH are required");
        ratio = ratio_code[1:0];

        bits_file = $fopen(bits_path, "r");
        if (bits_file == 0)
            $fatal(1, "decimate: cannot read %s", bits_path);
        status = $fgets(header, bits_file);
        words_file = $fopen(words_path, "w");
        if (words_file == 0)
            $fatal(1, "decimate: cannot write %s", words_path);
        $fdisplay(words_file, "# sinc3 words ratio=%0d: bits clocked in, data", ratio_code);

        repeat (RESET_CYCLES) begin
            #(PERIOD / 2) clk = 1'b1;
            #(PERIOD / 2) clk = 1'b0;
        end
        rst_n = 1'b1;

        // Each bit is set half a period ahead of the rising edge that takes it, and the
        // outputs are read at the falling edge after it.
        clocked = 0;
        while ($fscanf(bits_file, "%d\n", value) == 1) begin
            if (value != 0 && value != 1)
                $fatal(1, "decimate: bit %0d of %s is %0d", clocked + 1, bits_path, value);
            bit_in = value[0];
            #(PERIOD / 2) clk = 1'b1;
            clocked++;
            #(PERIOD / 2) clk = 1'b0;
            if ($isunknown(valid) || (valid && $isunknown(data)))
                $fatal(1, "decimate: unknown output after %0d bits", clocked);
            if (valid) $fdisplay(words_file, "%0d %0d", clocked, data);
        end
        if (!$feof(bits_file))
            $fatal(1, "decimate: %s holds a line that is not a bit after %0d bits", bits_path, clocked);

        $fclose(bits_file);
        $fclose(words_file);
        $display("decimated_bits = %0d", clocked);
        $finish;
    end

endmodule
