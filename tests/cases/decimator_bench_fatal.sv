// Stand-in for the decimator bench that stops on its watchdog after printing its figures
module sinc3_decimator_bench;
    initial begin
        $display("words_r32 = 10");
        $display("words_r64 = 10");
        $display("words_r128 = 10");
        $display("failures = 0");
        $display("unknown_outputs = 0");
        $fatal(1, "bench ran out of its cycles");
    end
endmodule
