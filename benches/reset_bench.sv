// Reset test bench of isspeak_logic

`timescale 1ns / 1ps

module reset_bench;

    localparam int HELD_CYCLES = 8;
    localparam int RELEASE_CYCLES = 2;
    localparam int READ_CYCLES = 64;
    localparam int SCAN_CYCLES = 2000;
    localparam int TRAINING_LIMIT = 200000;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        reg_write = 1'b0;
    logic [5:0]  reg_addr = 6'h00;
    logic [15:0] reg_wdata = 16'h0000;
    logic [15:0] rx_word = 16'h0000;
    logic [4:1]  sat = 4'b0000;
    logic        run_hold = 1'b0;
    logic        loopback = 1'b0;
    int          cycles;

    // Outputs and the sample task come from the datasheet's reset table, so an output missing from
    // the table stops the build and a row that is no output reads unknown.
    `include "reset_outputs.svh"

    isspeak_logic dut (.*);

    always #0.5 clk = ~clk;

    // return the sent words one cycle late while training runs
    always @(posedge clk) begin
        if (loopback)
            rx_word <= tx_word;
    end

    task automatic write(input logic [5:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_write = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge clk);
        reg_write = 1'b0;
        reg_addr  = 6'h00;
    endtask

    // train until the result or the limit
    task automatic train();
        write(6'h00, 16'h0001);
        cycles = 0;
        while (!trained && !failed && cycles < TRAINING_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
    endtask

    initial begin
        // hold reset from power-on with every input known
        rst_n = 1'b0;
        for (int n = 0; n < HELD_CYCLES; n++) begin
            @(negedge clk);
            sample("power", n);
        end

        // release between edges; the synchronizer holds the logic in reset for two more edges
        rst_n = 1'b1;
        for (int n = 0; n < RELEASE_CYCLES; n++) begin
            @(negedge clk);
            sample("power_release", n);
        end

        // read each address in turn
        for (int n = 0; n < READ_CYCLES; n++) begin
            reg_addr = 6'(n);
            @(negedge clk);
            sample("read", n);
        end
        reg_addr = 6'h00;

        // train on the loopback until the margin scan holds the loop, and go on into the scan
        loopback = 1'b1;
        write(6'h00, 16'h0001);
        cycles = 0;
        while (!hold && !trained && !failed && cycles < TRAINING_LIMIT) begin
            @(negedge clk);
            cycles++;
        end
        $display("scan reached %0d after %0d cycles", hold && !trained && !failed, cycles);
        repeat (SCAN_CYCLES) @(negedge clk);

        // assert reset between edges and sample before the next one, then hold it
        #0.2 rst_n = 1'b0;
        #0.1 sample("scan_assert", 0);
        for (int n = 0; n < HELD_CYCLES; n++) begin
            @(negedge clk);
            sample("scan_held", n);
        end
        rst_n = 1'b1;
        for (int n = 0; n < RELEASE_CYCLES; n++) begin
            @(negedge clk);
            sample("scan_release", n);
        end

        // train again from the start
        train();
        $display("retrain trained %0d failed %0d after %0d cycles", trained, failed, cycles);
        $display("done");
        $finish(0);
    end

endmodule
