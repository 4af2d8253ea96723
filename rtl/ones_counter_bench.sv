// Self-checking testbench of the ones counter on the behavioural model's bitstream
`timescale 1ns / 1ps

module ones_counter_bench;

    localparam real PERIOD = 390.625;
    localparam real FULL_SCALE = 0.6;
    localparam int SETTLE_CYCLES = 32;
    localparam int COUNT_CYCLES = 256;
    localparam int MAX_EDGES = 16384;

    logic clk = 1'b0;
    logic modulator_rst_n = 1'b1;
    logic rst_n = 1'b1;
    logic start = 1'b0;
    real vin = 0.0;
    logic bit_stream;
    logic [8:0] count;
    logic done;

    int failures = 0;
    int unknown_outputs = 0;
    int edge_index = 0;
    bit reset_seen = 1'b0;
    logic sampled_bits [MAX_EDGES];
    real levels [4];
    int level_counts [4];

    always #(PERIOD / 2) clk = ~clk;

    modulator_model modulator (
        .clk(clk),
        .rst_n(modulator_rst_n),
        .vin(vin),
        .chop_en(1'b0),
        .bit_out(bit_stream)
    );

    ones_counter counter (
        .clk(clk),
        .rst_n(rst_n),
        .start(start),
        .bit_in(bit_stream),
        .count(count),
        .done(done)
    );

    // Bitstream as the counter sees it
    // The bit is taken at the falling edge, where it holds the value that the next
    // rising edge samples, so the record does not race the model's update.
    always @(posedge clk) edge_index <= edge_index + 1;
    always @(negedge clk) sampled_bits[edge_index] = bit_stream;

    // Reset test
    always @(negedge rst_n) reset_seen = 1'b1;
    always @(negedge clk) begin
        if (reset_seen) begin
            if ($isunknown(count)) unknown_outputs++;
            if ($isunknown(done)) unknown_outputs++;
        end
    end

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %t: %s (count %0d, done %b)", $realtime, what, count, done);
        end
    endtask

    function automatic int ones_from(input int first);
        int total = 0;
        for (int edge_number = first; edge_number < first + COUNT_CYCLES; edge_number++) begin
            if ($isunknown(sampled_bits[edge_number])) begin
                failures++;
                $display("FAIL: unknown bit from the model at edge %0d", edge_number);
            end else begin
                total += sampled_bits[edge_number];
            end
        end
        return total;
    endfunction

    // One measurement
    // start is asserted at a falling edge, so the next rising edge takes it and the
    // window opens SETTLE_CYCLES + 1 edges later.
    task automatic measure(input real level, input int held_cycles, input bit early_release,
                           output int expected);
        int launch;
        int first;

        vin = level * FULL_SCALE;
        @(negedge clk);
        check(done === 1'b0, "done high before start");
        start = 1'b1;
        launch = edge_index;
        first = launch + SETTLE_CYCLES + 1;

        @(negedge clk);
        while (edge_index < first + COUNT_CYCLES) begin
            check(done === 1'b0, "done high before the window closed");
            if (early_release && edge_index == first + COUNT_CYCLES / 2) start = 1'b0;
            @(negedge clk);
        end

        expected = ones_from(first);
        check(done === 1'b1, "done low after the window closed");
        check(count === 9'(expected), $sformatf("count differs from the %0d ones of the window", expected));

        if (!early_release) begin
            repeat (held_cycles) begin
                @(negedge clk);
                check(done === 1'b1, "done fell while start was held");
                check(count === 9'(expected), "count moved while start was held");
            end
            start = 1'b0;
        end

        @(negedge clk);
        check(done === 1'b0, "done still high after start was released");
        check(count === 9'(expected), "count lost after start was released");
        @(negedge clk);
        check(count === 9'(expected), "count lost in idle");
    endtask

    // Reset partway through a count
    task automatic abort(input real level, input int cycles);
        vin = level * FULL_SCALE;
        @(negedge clk);
        start = 1'b1;
        repeat (cycles) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b0;
        #1;
        check(count === 9'd0, "count not cleared by reset");
        check(done === 1'b0, "done high in reset");
        start = 1'b0;
        repeat (3) @(negedge clk);
        check(count === 9'd0 && done === 1'b0, "outputs moved in reset");
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check(count === 9'd0 && done === 1'b0, "outputs moved after reset without start");
    endtask

    initial begin
        int expected;

        $timeformat(-6, 3, " us", 12);
        levels[0] = -0.5;
        levels[1] = 0.0;
        levels[2] = 0.25;
        levels[3] = 0.9;

        // Reset
        #10 rst_n = 1'b0;
        modulator_rst_n = 1'b0;
        repeat (4) @(negedge clk);
        modulator_rst_n = 1'b1;
        rst_n = 1'b1;
        repeat (4) @(negedge clk);

        // DC inputs
        foreach (levels[index]) begin
            measure(levels[index], 1, 1'b0, expected);
            level_counts[index] = expected;
            $display("input %+.2f of full scale: %0d ones in %0d cycles", levels[index], expected, COUNT_CYCLES);
        end
        for (int index = 1; index < 4; index++) begin
            check(level_counts[index] > level_counts[index - 1], "ones do not rise with the input");
        end

        // Restarts
        measure(0.25, 0, 1'b0, expected);
        measure(0.25, 0, 1'b0, expected);
        measure(-0.5, 40, 1'b0, expected);
        measure(0.9, 0, 1'b1, expected);
        measure(0.0, 3, 1'b0, expected);

        // Reset in settling and in counting
        abort(0.25, SETTLE_CYCLES / 2);
        measure(0.25, 1, 1'b0, expected);
        abort(0.9, SETTLE_CYCLES + COUNT_CYCLES / 2);
        measure(0.9, 1, 1'b0, expected);
        abort(-0.5, SETTLE_CYCLES + COUNT_CYCLES - 1);
        measure(-0.5, 1, 1'b0, expected);

        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

    // Watchdog
    initial begin
        #(PERIOD * (MAX_EDGES - 2));
        $fatal(1, "bench ran out of its %0d cycles", MAX_EDGES);
    end

endmodule
