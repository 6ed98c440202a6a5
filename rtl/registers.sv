// Register block

module registers (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic        start,
    output logic        clear_status,
    output logic        clear_errors,
    output logic [15:0] settle_cycles,
    output logic [15:0] reacquire_cycles,
    output logic [15:0] clear_cycles,
    output logic [5:0]  lock_words,
    output logic [7:0]  lock_timeout,
    output logic [7:0]  dwell_words,
    output logic [15:0] watchdog_limit,
    output logic [7:0]  refresh_words,
    output logic [15:0] resettle_words,
    output logic [7:0]  sat_samples,
    output logic [7:0]  signal_words,
    output logic [15:0] max_hold,
    output logic [5:0]  debug_index,
    output logic [4:0]  min_opening,
    output logic [7:0]  code_reacquire,
    output logic [7:0]  align_timeout,
    output logic [3:0]  align_words,
    input  logic        trained,
    input  logic        failed,
    input  logic [2:0]  reason,
    input  logic        reacquire,
    input  logic        busy,
    input  logic        locked,
    input  logic        hold,
    input  logic        run_hold,
    input  logic        activity_enable,
    input  logic [1:0]  tap,
    input  logic [1:0]  launch_code,
    input  logic [3:0]  phase_code,
    input  logic [3:0]  offset_code,
    input  logic [3:0]  slip,
    input  logic [15:0] error_count,
    input  logic [4:0]  debug_count,
    input  logic [15:0] training_time,
    input  logic [4:0]  best_count,
    input  logic [4:0]  run_length
);

    localparam logic [5:0] CONTROL       = 6'h00;
    localparam logic [5:0] STATUS        = 6'h01;
    localparam logic [5:0] CODES         = 6'h02;
    localparam logic [5:0] SETTLE        = 6'h03;
    localparam logic [5:0] REACQUIRE     = 6'h04;
    localparam logic [5:0] CLEAR         = 6'h05;
    localparam logic [5:0] LOCK_WORDS    = 6'h06;
    localparam logic [5:0] LOCK_TIMEOUT  = 6'h07;
    localparam logic [5:0] DWELL         = 6'h08;
    localparam logic [5:0] WATCHDOG      = 6'h09;
    localparam logic [5:0] REFRESH       = 6'h0a;
    localparam logic [5:0] MAX_HOLD      = 6'h0b;
    localparam logic [5:0] ERRORS        = 6'h0c;
    localparam logic [5:0] DEBUG_INDEX   = 6'h0d;
    localparam logic [5:0] DEBUG_COUNT   = 6'h0e;
    localparam logic [5:0] TRAINING_TIME = 6'h0f;
    localparam logic [5:0] SCAN_RESULT   = 6'h10;
    localparam logic [5:0] MIN_OPENING   = 6'h11;
    localparam logic [5:0] CODE_REACQUIRE = 6'h12;
    localparam logic [5:0] ALIGN_TIMEOUT = 6'h13;
    localparam logic [5:0] RESETTLE      = 6'h14;
    localparam logic [5:0] SAT_SAMPLES   = 6'h15;
    localparam logic [5:0] SIGNAL        = 6'h16;
    localparam logic [5:0] ALIGN_WORDS   = 6'h17;

    // turn control writes into one-cycle pulses
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            start        <= 1'b0;
            clear_status <= 1'b0;
            clear_errors <= 1'b0;
        end else begin
            start        <= reg_write && reg_addr == CONTROL && reg_wdata[0];
            clear_status <= reg_write && reg_addr == CONTROL && reg_wdata[1];
            clear_errors <= reg_write && reg_addr == CONTROL && reg_wdata[2];
        end
    end

    // write the settings
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            settle_cycles    <= 16'd5000;
            reacquire_cycles <= 16'd500;
            clear_cycles     <= 16'd32;
            lock_words       <= 6'd4;
            lock_timeout     <= 8'd12;
            dwell_words      <= 8'd8;
            watchdog_limit   <= 16'd1024;
            // 8 words keep the loop held until the detectors have recovered from an idle at vdd (logic bench)
            refresh_words    <= 8'd8;
            // 800 words are 3.2 loop time constants at tap 1 at ss (251 ns, model characterisation)
            resettle_words   <= 16'd800;
            sat_samples      <= 8'd16;
            signal_words     <= 8'd32;
            // 10 us keeps a held correction within 0.8 mV at the pad at ss, 105 C (leakage 0.26 mV/us, model bench)
            max_hold         <= 16'd10000;
            debug_index      <= 6'd0;
            min_opening      <= 5'd1;
            code_reacquire   <= 8'd24;
            align_timeout    <= 8'd64;
            align_words      <= 4'd4;
        end else if (reg_write) begin
            case (reg_addr)
                SETTLE:       settle_cycles    <= reg_wdata;
                REACQUIRE:    reacquire_cycles <= reg_wdata;
                CLEAR:        clear_cycles     <= reg_wdata;
                LOCK_WORDS:   lock_words       <= reg_wdata[5:0];
                LOCK_TIMEOUT: lock_timeout     <= reg_wdata[7:0];
                DWELL:        dwell_words      <= reg_wdata[7:0];
                WATCHDOG:     watchdog_limit   <= reg_wdata;
                REFRESH:      refresh_words    <= reg_wdata[7:0];
                RESETTLE:     resettle_words   <= reg_wdata;
                SAT_SAMPLES:  sat_samples      <= reg_wdata[7:0];
                SIGNAL:       signal_words     <= reg_wdata[7:0];
                MAX_HOLD:     max_hold         <= reg_wdata;
                DEBUG_INDEX:    debug_index    <= reg_wdata[5:0];
                MIN_OPENING:    min_opening    <= reg_wdata[4:0];
                CODE_REACQUIRE: code_reacquire <= reg_wdata[7:0];
                ALIGN_TIMEOUT:  align_timeout  <= reg_wdata[7:0];
                ALIGN_WORDS:    align_words    <= reg_wdata[3:0];
                default: ;
            endcase
        end
    end

    // return the addressed register one cycle later
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            reg_rdata <= '0;
        end else begin
            case (reg_addr)
                STATUS:        reg_rdata <= {5'h00, activity_enable, run_hold, hold, locked, busy, reacquire, reason, failed,
                                             trained};
                CODES:         reg_rdata <= {slip, offset_code, phase_code, launch_code, tap};
                SETTLE:        reg_rdata <= settle_cycles;
                REACQUIRE:     reg_rdata <= reacquire_cycles;
                CLEAR:         reg_rdata <= clear_cycles;
                LOCK_WORDS:    reg_rdata <= {10'h000, lock_words};
                LOCK_TIMEOUT:  reg_rdata <= {8'h00, lock_timeout};
                DWELL:         reg_rdata <= {8'h00, dwell_words};
                WATCHDOG:      reg_rdata <= watchdog_limit;
                REFRESH:       reg_rdata <= {8'h00, refresh_words};
                RESETTLE:      reg_rdata <= resettle_words;
                SAT_SAMPLES:   reg_rdata <= {8'h00, sat_samples};
                SIGNAL:        reg_rdata <= {8'h00, signal_words};
                MAX_HOLD:      reg_rdata <= max_hold;
                ERRORS:        reg_rdata <= error_count;
                DEBUG_INDEX:   reg_rdata <= {10'h000, debug_index};
                DEBUG_COUNT:   reg_rdata <= {11'h000, debug_count};
                TRAINING_TIME: reg_rdata <= training_time;
                SCAN_RESULT:   reg_rdata <= {3'b000, run_length, 3'b000, best_count};
                MIN_OPENING:   reg_rdata <= {11'h000, min_opening};
                CODE_REACQUIRE: reg_rdata <= {8'h00, code_reacquire};
                ALIGN_TIMEOUT: reg_rdata <= {8'h00, align_timeout};
                ALIGN_WORDS:   reg_rdata <= {12'h000, align_words};
                default:       reg_rdata <= '0;
            endcase
        end
    end

endmodule
