// Self-checking testbench of the sinc3 decimator against a direct convolution of its own bits
`timescale 1ns / 1ps

module sinc3_decimator_bench;

    localparam real PERIOD = 390.625;
    localparam int MAX_EDGES = 262144;
    localparam int MAX_SEGMENTS = 1024;
    localparam int MAX_TAPS = 3 * 128 - 2;
    localparam int FLUSH_WORDS = 2;
    localparam int HOLD = 3;
    localparam int DESCRIBED = 10;

    typedef enum int {RANDOM, ONES, ZEROS, ALTERNATE, FIVE_EIGHTHS} pattern_t;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic bit_in = 1'b0;
    logic [1:0] ratio = 2'd1;
    logic [21:0] data;
    logic valid;

    int failures = 0;
    int unknown_outputs = 0;
    bit reset_seen = 1'b0;
    int seed = 17;

    // Bits and patterns as the decimator saw them
    bit bits [MAX_EDGES];
    int segment_of [MAX_EDGES];
    pattern_t segment_pattern [MAX_SEGMENTS];
    int segments = 0;
    int driven_segment = 0;
    int edge_count = 0;

    int weights [3][MAX_TAPS];

    // Schedule model, and what it expects of the last edge
    int model_code = 1;
    int model_phase = 0;
    int model_flush = FLUSH_WORDS;
    int regime = 0;
    int regime_first = 0;
    int checked_edge = -1;
    int expect_code;
    int expect_regime;
    int expect_regime_first;
    bit expect_word;
    bit expect_valid;
    bit expect_hold;

    // Checker state and counts
    logic [21:0] held_data = '0;
    int previous_valid_edge = -1;
    int previous_valid_regime = -1;
    int words_checked [3];
    int closed_form_words [3];
    int flushed_words = 0;
    int held_edges = 0;

    always #(PERIOD / 2) clk = ~clk;

    sinc3_decimator decimator (
        .clk(clk),
        .rst_n(rst_n),
        .bit_in(bit_in),
        .ratio(ratio),
        .data(data),
        .valid(valid)
    );

    function automatic int period(input int code);
        return 32 << code;
    endfunction

    task automatic fail(input string what);
        failures++;
        if (failures <= DESCRIBED)
            $display("FAIL at %t, edge %0d: %s (data %0d, valid %b)", $realtime, checked_edge, what, data, valid);
    endtask

    // sinc3 weights
    // The coefficients of (1 + z^-1 + ... + z^-(R-1))^3, by multiplying the polynomials out.
    task automatic make_weights();
        int pair [2 * 128 - 1];
        int total;
        int length;

        for (int code = 0; code < 3; code++) begin
            length = period(code);
            foreach (pair[tap]) pair[tap] = 0;
            for (int first = 0; first < length; first++)
                for (int second = 0; second < length; second++)
                    pair[first + second]++;

            for (int tap = 0; tap < MAX_TAPS; tap++) weights[code][tap] = 0;
            for (int tap = 0; tap < 2 * length - 1; tap++)
                for (int third = 0; third < length; third++)
                    weights[code][tap + third] += pair[tap];

            total = 0;
            for (int tap = 0; tap < MAX_TAPS; tap++) total += weights[code][tap];
            if (total != length * length * length || weights[code][0] != 1
                    || weights[code][3 * length - 3] != 1
                    || (3 * length - 2 < MAX_TAPS && weights[code][3 * length - 2] != 0))
                fail($sformatf("sinc3 weights at R = %0d are wrong (sum %0d)", length, total));
        end
    endtask

    function automatic int convolve(input int word_edge, input int code);
        int total = 0;
        for (int tap = 0; tap < 3 * period(code) - 2; tap++) begin
            int index = word_edge - 2 - tap;
            if (index >= 0 && bits[index]) total += weights[code][tap];
        end
        return total;
    endfunction

    // Words of a periodic pattern whose period divides R, found without the weights
    function automatic int closed_form(input pattern_t pattern, input int code);
        int cube;
        cube = period(code) * period(code) * period(code);
        case (pattern)
            ONES: return cube;
            ALTERNATE: return cube / 2;
            FIVE_EIGHTHS: return cube / 8 * 5;
            default: return 0;
        endcase
    endfunction

    // Record and model each edge
    // Stimulus changes at the falling edge, so the rising edge reads it without a race.
    always @(posedge clk) begin
        if (reset_seen && rst_n === 1'b1) begin
            if (edge_count >= MAX_EDGES) $fatal(1, "bench ran out of its %0d edges", MAX_EDGES);
            bits[edge_count] = bit_in;
            segment_of[edge_count] = driven_segment;

            expect_code = model_code;
            expect_regime = regime;
            expect_regime_first = regime_first;
            expect_hold = model_code == HOLD;
            expect_word = !expect_hold && model_phase == period(model_code) - 1;
            expect_valid = expect_word && model_flush == 0;

            if (expect_word || expect_hold) begin
                model_phase = 0;
                if (ratio != model_code) begin
                    model_flush = FLUSH_WORDS;
                    regime++;
                    regime_first = edge_count + 1;
                end else if (expect_word && model_flush > 0) begin
                    model_flush--;
                end
                model_code = ratio;
            end else begin
                model_phase++;
            end

            checked_edge = edge_count;
            edge_count++;
        end
    end

    always @(negedge rst_n) begin
        reset_seen = 1'b1;
        model_code = 1;
        model_phase = 0;
        model_flush = FLUSH_WORDS;
        regime++;
        regime_first = edge_count;
        checked_edge = -1;
    end

    // Check each edge
    task automatic check_word();
        int length;
        int first;
        int expected;
        pattern_t pattern;

        length = period(expect_code);
        first = checked_edge - 3 * length + 1;

        if (first < expect_regime_first)
            fail($sformatf("valid word reaches back to edge %0d, before its event at %0d", first, expect_regime_first));
        if (previous_valid_regime == expect_regime && checked_edge - previous_valid_edge != length)
            fail($sformatf("valid %0d edges after the last, not %0d", checked_edge - previous_valid_edge, length));

        expected = convolve(checked_edge, expect_code);
        if (data !== 22'(expected)) fail($sformatf("word at R = %0d is not its convolution %0d", length, expected));
        words_checked[expect_code]++;

        if (first >= 0) begin
            pattern = pattern_t'(segment_pattern[segment_of[first]]);
            if (segment_of[checked_edge - 2] == segment_of[first] && pattern != RANDOM) begin
                expected = closed_form(pattern, expect_code);
                if (data !== 22'(expected))
                    fail($sformatf("word of pattern %s at R = %0d is not %0d", pattern.name(), length, expected));
                closed_form_words[expect_code]++;
            end
        end
    endtask

    task automatic check_edge();
        if (valid !== expect_valid) begin
            if (valid === 1'b1 && expect_hold) fail("valid while ratio 3 is held");
            else if (valid === 1'b1 && expect_word) fail("valid on a flushed word");
            else if (valid === 1'b1) fail("valid off the word spacing");
            else fail("valid missing");
        end
        if (expect_word && !expect_valid && valid === 1'b0) flushed_words++;
        if (expect_hold) held_edges++;

        if (valid === 1'b1) begin
            if (previous_valid_edge == checked_edge - 1) fail("valid wider than one cycle");
            if (expect_valid) check_word();
            previous_valid_edge = checked_edge;
            previous_valid_regime = expect_regime;
            held_data = data;
        end else if (data !== held_data) begin
            fail("data moved without valid");
            held_data = data;
        end
    endtask

    // Reset test and edge checks
    always @(negedge clk) begin
        if (reset_seen) begin
            if ($isunknown(data)) unknown_outputs++;
            if ($isunknown(valid)) unknown_outputs++;
            if (rst_n !== 1'b1) begin
                if (data !== '0 || valid !== 1'b0) fail("outputs not cleared in reset");
                held_data = '0;
                previous_valid_edge = -1;
                previous_valid_regime = -1;
            end else if (checked_edge >= 0) begin
                check_edge();
            end
        end
    end

    // Stimulus
    // Every task returns between a falling edge and the next rising edge, so a ratio set after
    // one is taken on that rising edge.
    function automatic bit pattern_bit(input pattern_t pattern, input int step, input int permille);
        case (pattern)
            ONES: return 1'b1;
            ZEROS: return 1'b0;
            ALTERNATE: return step[0];
            FIVE_EIGHTHS: return (step * 5) % 8 < 5;
            default: return ($unsigned($random(seed)) % 1000) < permille;
        endcase
    endfunction

    function automatic int new_segment(input pattern_t pattern);
        if (segments + 1 >= MAX_SEGMENTS) $fatal(1, "bench ran out of its %0d segments", MAX_SEGMENTS);
        segments++;
        segment_pattern[segments] = pattern;
        return segments;
    endfunction

    task automatic drive(input pattern_t pattern, input int edges, input int permille);
        int segment;
        segment = new_segment(pattern);
        for (int step = 0; step < edges; step++) begin
            @(negedge clk);
            bit_in = pattern_bit(pattern, step, permille);
            driven_segment = segment;
        end
    endtask

    task automatic random_bits(input int edges);
        drive(RANDOM, edges, 500);
    endtask

    task automatic words(input int code, input int count);
        random_bits(count * period(code));
    endtask

    // Random bits until the next rising edge is at the given place in its word
    task automatic to_phase(input int target);
        int segment;
        int steps;
        segment = new_segment(RANDOM);
        steps = 0;
        do begin
            @(negedge clk);
            bit_in = pattern_bit(RANDOM, steps, 500);
            driven_segment = segment;
            steps++;
            if (steps > 2 * 128) $fatal(1, "word phase %0d never came", target);
        end while (model_phase != target || model_code == HOLD);
    endtask

    task automatic pulse_reset(input int cycles);
        #(PERIOD / 4) rst_n = 1'b0;
        #1;
        if (data !== '0 || valid !== 1'b0) fail("outputs not cleared as reset fell");
        repeat (cycles) @(negedge clk);
        #(PERIOD / 4) rst_n = 1'b1;
    endtask

    function automatic int offset(input int code);
        return 1 + $unsigned($random(seed)) % (period(code) - 1);
    endfunction

    // Ratio changes, two bits a code in flat vectors, because Icarus 12 takes no unpacked
    // array initialiser and fails on an index into a two-dimensional packed one.
    localparam int CHANGES = 6;
    localparam bit [0:2 * CHANGES - 1] CHANGE_FROM = {2'd0, 2'd1, 2'd0, 2'd2, 2'd1, 2'd2};
    localparam bit [0:2 * CHANGES - 1] CHANGE_TO = {2'd1, 2'd0, 2'd2, 2'd0, 2'd2, 2'd1};

    initial begin
        $timeformat(-6, 3, " us", 12);
        make_weights();

        // Reset from power-up
        #10 pulse_reset(4);

        // Each ratio on random bits and fixed patterns
        for (int code = 0; code < 3; code++) begin
            ratio = 2'(code);
            drive(RANDOM, 160 * period(code), 500);
            drive(ONES, 6 * period(code), 0);
            drive(ZEROS, 6 * period(code), 0);
            drive(ALTERNATE, 6 * period(code), 0);
            drive(FIVE_EIGHTHS, 6 * period(code), 0);
            drive(RANDOM, 8 * period(code), 900);
            drive(RANDOM, 8 * period(code), 100);
            drive(ONES, 12 * period(code), 0);
        end

        // Every ratio change, mid-word
        for (int index = 0; index < CHANGES; index++) begin
            ratio = CHANGE_FROM[2 * index +: 2];
            words(ratio, 5);
            random_bits(offset(ratio));
            ratio = CHANGE_TO[2 * index +: 2];
            words(ratio, 5);
        end

        // Changes on a boundary edge, just after one and inside a flush
        ratio = 2'd1;
        words(1, 5);
        to_phase(63);
        ratio = 2'd2;
        words(2, 4);
        to_phase(0);
        ratio = 2'd0;
        words(0, 5);
        to_phase(0);
        ratio = 2'd2;
        random_bits(128 + 40);
        ratio = 2'd1;
        words(1, 5);

        // A ratio on the pin between two boundaries only, which must not flush
        to_phase(10);
        ratio = 2'd2;
        random_bits(20);
        ratio = 2'd1;
        to_phase(20);
        ratio = 2'd3;
        random_bits(30);
        ratio = 2'd1;
        words(1, 3);

        // Ratio 3 entered from and left to every ratio
        for (int from = 0; from < 3; from++) begin
            for (int to = 0; to < 3; to++) begin
                ratio = 2'(from);
                words(from, 4);
                to_phase(period(from) / 2);
                ratio = 2'd3;
                random_bits(300 + 7 * to);
                ratio = 2'(to);
                words(to, 4);
            end
        end

        // Resets in mid-stream
        for (int code = 0; code < 3; code++) begin
            ratio = 2'(code);
            words(code, 5);
            random_bits(offset(code));
            pulse_reset(3);
            random_bits(64 + 6 * period(code));
        end

        // Resets inside a flush, in ratio 3 and with ratio 3 on the pin
        ratio = 2'd2;
        words(2, 2);
        pulse_reset(1);
        random_bits(100);
        pulse_reset(2);
        words(2, 5);
        ratio = 2'd3;
        random_bits(200);
        pulse_reset(2);
        random_bits(300);
        ratio = 2'd0;
        words(0, 5);
        ratio = 2'd1;
        drive(ONES, 8 * 64, 0);
        words(1, 2);

        for (int code = 0; code < 3; code++)
            $display("ratio R of %0d: %0d valid words checked against their convolution, %0d of them also against a closed form",
                     period(code), words_checked[code], closed_form_words[code]);
        $display("%0d flushed words and %0d edges at ratio 3 checked, %0d edges in all", flushed_words, held_edges, edge_count);
        $display("words_r32 = %0d", words_checked[0]);
        $display("words_r64 = %0d", words_checked[1]);
        $display("words_r128 = %0d", words_checked[2]);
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
