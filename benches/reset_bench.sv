// Reset test bench of isspeak_logic

`timescale 1ns / 1ps

module reset_bench;

    localparam int HELD_CYCLES = 8;
    localparam int RELEASED_CYCLES = 40;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        reg_write = 1'b0;
    logic [5:0]  reg_addr = 6'h00;
    logic [15:0] reg_wdata = 16'h0000;
    logic [15:0] rx_word = 16'h0000;
    logic [4:1]  sat = 4'b0000;

    logic [15:0] reg_rdata;
    logic [15:0] tx_word;
    logic [1:0]  tap;
    logic        clear;
    logic        hold;
    logic [1:0]  launch_code;
    logic [3:0]  phase_code;
    logic [3:0]  offset_code;
    logic [3:0]  slip;
    logic        trained;
    logic        failed;
    logic        reacquire;

    isspeak_logic dut (
        .clk(clk), .rst_n(rst_n), .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata), .tx_word(tx_word), .rx_word(rx_word), .sat(sat), .tap(tap),
        .clear(clear), .hold(hold), .launch_code(launch_code), .phase_code(phase_code),
        .offset_code(offset_code), .slip(slip), .trained(trained), .failed(failed),
        .reacquire(reacquire)
    );

    always #0.5 clk = ~clk;

    // print every output bit, x and z included
    task automatic sample(input string phase, input int cycle);
        $display("sample %s %0d %b", phase, cycle,
                 {reg_rdata, tx_word, tap, clear, hold, launch_code, phase_code, offset_code,
                  slip, trained, failed, reacquire});
    endtask

    // hold reset with every input known, then release it and read each address in turn
    initial begin
        rst_n = 1'b0;
        for (int n = 0; n < HELD_CYCLES; n++) begin
            @(negedge clk);
            sample("held", n);
        end
        rst_n = 1'b1;
        for (int n = 0; n < RELEASED_CYCLES; n++) begin
            reg_addr = 6'(n);
            @(negedge clk);
            sample("released", n);
        end
        $display("done");
        $finish(0);
    end

endmodule
