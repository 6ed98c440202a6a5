// PRBS checker test bench, fed from a word file

`timescale 1ns / 1ps

module prbs_checker_bench;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] word = 16'h0000;
    logic        restart = 1'b0;
    logic        clear_count = 1'b0;
    logic        locked;
    logic        word_error;
    logic [15:0] error_count;
    logic [15:0] words [4096];
    string       path;
    int          count;

    prbs_checker dut (
        .clk(clk), .rst_n(rst_n), .word(word), .restart(restart), .clear_count(clear_count),
        .lock_words(6'd4), .locked(locked), .word_error(word_error), .error_count(error_count)
    );

    always #0.5 clk = ~clk;

    // feed one word a cycle and print the checker's state after each edge
    initial begin
        if (!$value$plusargs("words=%s", path) || !$value$plusargs("count=%d", count)) begin
            $display("error: +words and +count are needed");
            $finish;
        end
        $readmemh(path, words, 0, count - 1);
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        for (int n = 0; n < count; n++) begin
            word = words[n];
            @(negedge clk);
            $display("cycle %0d locked %0d word_error %0d errors %0d", n, locked, word_error, error_count);
        end
        $display("done");
        $finish;
    end

endmodule
