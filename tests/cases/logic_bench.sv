// Training test bench of isspeak_logic around the loopback stub

`timescale 1ns / 1ps

module logic_bench;

    localparam int TRAINING_LIMIT = 200000;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        reg_write = 1'b0;
    logic [5:0]  reg_addr = 6'h00;
    logic [15:0] reg_wdata = 16'h0000;
    logic [15:0] reg_rdata;
    logic [15:0] tx_word;
    logic [15:0] rx_word;
    logic [4:1]  sat;
    logic        run_hold = 1'b0;
    logic [1:0]  tap;
    logic        clear;
    logic        hold;
    logic        activity_enable;
    logic [1:0]  launch_code;
    logic [3:0]  phase_code;
    logic [3:0]  offset_code;
    logic [3:0]  slip;
    logic        trained;
    logic        failed;
    logic        reacquire;
    logic [2:0]  mode = 3'd0;
    logic [3:0]  planted = 4'd0;
    logic        idle = 1'b0;

    int          value;
    int          cycles;
    logic [15:0] word;
    int          glitch_period = 0;
    logic        flicker = 1'b0;
    int          tick = 0;
    int          enable_rise = -1;
    int          enable_tap = -1;
    int          enable_drops = 0;

    isspeak_logic dut (
        .clk(clk), .rst_n(rst_n), .reg_write(reg_write), .reg_addr(reg_addr), .reg_wdata(reg_wdata),
        .reg_rdata(reg_rdata), .tx_word(tx_word), .rx_word(rx_word), .sat(sat), .run_hold(run_hold), .tap(tap),
        .clear(clear), .hold(hold), .activity_enable(activity_enable), .launch_code(launch_code), .phase_code(phase_code),
        .offset_code(offset_code), .slip(slip), .trained(trained), .failed(failed),
        .reacquire(reacquire)
    );

    loopback_stub stub (
        .clk(clk), .rst_n(rst_n), .mode(mode), .planted(planted), .idle(idle), .tx_word(tx_word), .tap(tap),
        .hold(hold), .launch_code(launch_code), .phase_code(phase_code), .offset_code(offset_code),
        .slip(slip), .rx_word(rx_word), .sat(sat)
    );

    always #0.5 clk = ~clk;

    // saturation flags that alternate every cycle, or read tap 1 saturated for one cycle in every glitch_period
    always @(negedge clk) begin
        tick++;
        if (flicker) begin
            force sat = tick % 2 ? 4'b1100 : 4'b1110;
        end else if (glitch_period > 0 && tick % glitch_period == 0) begin
            force sat = 4'b1111;
        end else if (glitch_period > 0) begin
            release sat;
        end
    end

    task automatic write(input logic [5:0] address, input logic [15:0] data);
        @(negedge clk);
        reg_write = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge clk);
        reg_write = 1'b0;
    endtask

    task automatic read(input logic [5:0] address, output logic [15:0] data);
        @(negedge clk);
        reg_addr = address;
        @(negedge clk);
        data = reg_rdata;
    endtask

    // print cycles of the re-acquire count with run_hold driven as given
    task automatic run_hold_words(input int words, input logic send_idle, input logic level);
        for (int n = 0; n < words; n++) begin
            idle = send_idle;
            run_hold = level;
            @(negedge clk);
            $display("run_hold %0d %0d %0d %0d", rx_word == 16'h0000 || rx_word == 16'hffff, level, hold, reacquire);
        end
        run_hold = 1'b0;
    endtask

    // print one cycle of the activity hold, as the logic sees rx_word
    task automatic activity(input int words, input logic send_idle);
        for (int n = 0; n < words; n++) begin
            idle = send_idle;
            @(negedge clk);
            $display("activity %0d %0d %0d", rx_word == 16'h0000 || rx_word == 16'hffff, hold, reacquire);
        end
    endtask

    initial begin
        // assert the reset by an edge, so that the reset synchronizer clears before the first clock
        rst_n = 1'b0;
        if ($value$plusargs("mode=%d", value))
            mode = 3'(value);
        if ($value$plusargs("planted=%d", value))
            planted = 4'(value);
        repeat (4) @(negedge clk);
        rst_n = 1'b1;

        // a dead line, all zeros or all ones
        if ($value$plusargs("dead=%d", value))
            force rx_word = value[0] ? 16'hffff : 16'h0000;

        // saturation flags that alternate every cycle, or glitch now and then
        if ($value$plusargs("flicker=%d", value))
            flicker = value != 0;
        if ($value$plusargs("glitch=%d", value))
            glitch_period = value;

        // read the register defaults
        for (int address = 0; address < 24; address++) begin
            read(6'(address), word);
            $display("register %0d %0d", address, word);
        end

        if ($value$plusargs("settle=%d", value))
            write(6'h03, 16'(value));
        if ($value$plusargs("watchdog=%d", value))
            write(6'h09, 16'(value));
        if ($value$plusargs("debug=%d", value))
            write(6'h0d, 16'(value));
        if ($value$plusargs("min_opening=%d", value))
            write(6'h11, 16'(value));

        // train and wait for the result
        write(6'h00, 16'h0001);
        cycles = 0;
        while (!trained && !failed && cycles < TRAINING_LIMIT) begin
            @(negedge clk);
            cycles++;
            if (activity_enable && enable_rise < 0) begin
                enable_rise = cycles;
                enable_tap = tap;
            end
            if (!activity_enable && enable_rise >= 0)
                enable_drops++;
        end
        $display("enable rise %0d tap %0d drops %0d", enable_rise, enable_tap, enable_drops);
        $display("result trained %0d failed %0d tap %0d launch %0d phase %0d slip %0d offset %0d hold %0d cycles %0d",
                 trained, failed, tap, launch_code, phase_code, slip, offset_code, hold, cycles);
        read(6'h01, word);
        $display("status %0d", word);
        read(6'h0f, word);
        $display("training_time %0d", word);
        read(6'h10, word);
        $display("scan_result %0d %0d", word[12:8], word[4:0]);

        read(6'h0e, word);
        $display("debug_count %0d", word);

        // words sent and received at the trained slip
        if (trained) begin
            for (int n = 0; n < 48; n++) begin
                @(negedge clk);
                $display("words %0d %0d", tx_word, rx_word);
            end
        end

        // gaps of one to three words, then a long idle stretch that asks for re-acquisition, and data
        // with a gap that restarts the count of words that settle the loop again
        if (trained) begin
            write(6'h0b, 16'd200);
            write(6'h14, 16'd50);
            activity(10, 1'b0);
            activity(1, 1'b1);
            activity(10, 1'b0);
            activity(2, 1'b1);
            activity(10, 1'b0);
            activity(3, 1'b1);
            activity(2, 1'b0);
            activity(1, 1'b1);
            activity(10, 1'b0);
            activity(1000, 1'b1);
            activity(30, 1'b0);
            activity(2, 1'b1);
            activity(80, 1'b0);

            // a long hold, then data with one word under run_hold, which must restart the count
            run_hold_words(300, 1'b1, 1'b0);
            run_hold_words(30, 1'b0, 1'b0);
            run_hold_words(1, 1'b0, 1'b1);
            run_hold_words(80, 1'b0, 1'b0);

            // run_hold and the enable in the status register
            run_hold = 1'b1;
            repeat (4) @(negedge clk);
            read(6'h01, word);
            $display("status_run_hold %0d", word);
            run_hold = 1'b0;
            repeat (4) @(negedge clk);
            read(6'h01, word);
            $display("status_run_hold %0d", word);

            // a new start drops the enable until tap 1 has settled again
            write(6'h00, 16'h0001);
            repeat (4) @(negedge clk);
            $display("restart enable %0d", activity_enable);
        end

        // clear a failure
        if (failed) begin
            write(6'h00, 16'h0002);
            read(6'h01, word);
            $display("cleared failed %0d status %0d", failed, word);
        end

        $display("done");
        $finish(0);
    end

endmodule
