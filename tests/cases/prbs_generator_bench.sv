// PRBS generator test bench

`timescale 1ns / 1ps

module prbs_generator_bench;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [15:0] word;

    prbs_generator dut (.clk(clk), .rst_n(rst_n), .word(word));

    always #0.5 clk = ~clk;

    // print the first words after reset, one a cycle
    initial begin
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        for (int n = 0; n < 17; n++) begin
            @(negedge clk);
            $display("word %0d %04h", n, word);
        end
        $display("done");
        $finish;
    end

endmodule
