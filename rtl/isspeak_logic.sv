// isspeak training logic

module isspeak_logic (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        reg_write,
    input  logic [5:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [15:0] tx_word,
    input  logic [15:0] rx_word,
    input  logic [4:1]  sat,
    input  logic        run_hold,
    output logic [1:0]  tap,
    output logic        clear,
    output logic        hold,
    output logic        activity_enable,
    output logic [1:0]  launch_code,
    output logic [3:0]  phase_code,
    output logic [3:0]  offset_code,
    output logic [3:0]  slip,
    output logic        trained,
    output logic        failed,
    output logic        reacquire
);

    logic        start;
    logic        clear_status;
    logic        clear_errors;
    logic [15:0] settle_cycles;
    logic [15:0] reacquire_cycles;
    logic [15:0] clear_cycles;
    logic [5:0]  lock_words;
    logic [7:0]  lock_timeout;
    logic [7:0]  dwell_words;
    logic [15:0] watchdog_limit;
    logic [7:0]  refresh_words;
    logic [15:0] resettle_words;
    logic [7:0]  sat_samples;
    logic [7:0]  signal_words;
    logic [15:0] max_hold;
    logic [5:0]  debug_index;
    logic [4:0]  debug_count;
    logic [4:0]  min_opening;
    logic [7:0]  code_reacquire;
    logic [7:0]  align_timeout;
    logic [3:0]  align_words;

    logic        reset_n;
    logic [4:1]  sat_sync;
    logic        run_hold_sync;
    logic        locked;
    logic        word_error;
    logic [15:0] error_count;
    logic        checker_restart;

    logic        scan_enable;
    logic        scan_done;
    logic        scan_no_eye;
    logic        scan_hold;
    logic [3:0]  scan_offset;
    logic [1:0]  scan_launch;
    logic [3:0]  scan_phase;
    logic [1:0]  centre_launch;
    logic [3:0]  centre_phase;
    logic [4:0]  best_count;
    logic [4:0]  run_length;

    logic        align_enable;
    logic        align_done;
    logic        align_found;
    logic [3:0]  align_slip;
    logic [15:0] prbs_word;

    logic [2:0]  reason;
    logic        busy;
    logic [15:0] training_time;

    // Assert the reset at once and release it on the clock, so that no flip-flop sees the release
    // near an edge
    synchronizer #(.WIDTH(1)) reset_synchronizer (
        .clk   (clk),
        .rst_n (rst_n),
        .in    (1'b1),
        .out   (reset_n)
    );

    // The framing word's 16 rotations are all distinct and none is constant, so one received word gives the slip
    localparam logic [15:0] FRAMING_WORD = 16'hed14;

    // send PRBS in training and in answer to a re-acquire request, and the framing word while aligning
    prbs_generator generator (
        .clk   (clk),
        .rst_n (reset_n),
        .word  (prbs_word)
    );

    assign tx_word = align_enable ? FRAMING_WORD : prbs_word;

    prbs_checker rx_checker (
        .clk         (clk),
        .rst_n       (reset_n),
        .word        (rx_word),
        .restart     (checker_restart),
        .clear_count (clear_errors),
        .lock_words  (lock_words),
        .locked      (locked),
        .word_error  (word_error),
        .error_count (error_count)
    );

    synchronizer #(.WIDTH(4)) sat_synchronizer (
        .clk   (clk),
        .rst_n (reset_n),
        .in    (sat),
        .out   (sat_sync)
    );

    // run_hold lasts at least the cell's release (about 1.5 ns), so every pulse spans a clock edge
    synchronizer #(.WIDTH(1)) run_hold_synchronizer (
        .clk   (clk),
        .rst_n (reset_n),
        .in    (run_hold),
        .out   (run_hold_sync)
    );

    margin_scan scan (
        .clk              (clk),
        .rst_n            (reset_n),
        .enable           (scan_enable),
        .code_reacquire   (code_reacquire),
        .lock_timeout     (lock_timeout),
        .dwell_words      (dwell_words),
        .min_opening      (min_opening),
        .locked           (locked),
        .word_error       (word_error),
        .debug_index      (debug_index),
        .debug_count      (debug_count),
        .checker_restart  (checker_restart),
        .hold             (scan_hold),
        .offset_code      (scan_offset),
        .launch_code      (scan_launch),
        .phase_code       (scan_phase),
        .done             (scan_done),
        .no_eye           (scan_no_eye),
        .centre_launch    (centre_launch),
        .centre_phase     (centre_phase),
        .best_count       (best_count),
        .run_length       (run_length)
    );

    word_align #(.FRAMING(FRAMING_WORD)) aligner (
        .clk         (clk),
        .rst_n       (reset_n),
        .enable      (align_enable),
        .rx_word     (rx_word),
        .timeout     (align_timeout),
        .match_words (align_words),
        .slip        (align_slip),
        .done        (align_done),
        .found       (align_found)
    );

    tap_sequencer sequencer (
        .clk              (clk),
        .rst_n            (reset_n),
        .start            (start),
        .clear_status     (clear_status),
        .sat              (sat_sync),
        .rx_word          (rx_word),
        .run_hold         (run_hold_sync),
        .clear_cycles     (clear_cycles),
        .settle_cycles    (settle_cycles),
        .reacquire_cycles (reacquire_cycles),
        .watchdog_limit   (watchdog_limit),
        .refresh_words    (refresh_words),
        .resettle_words   (resettle_words),
        .sat_samples      (sat_samples),
        .signal_words     (signal_words),
        .max_hold         (max_hold),
        .scan_enable      (scan_enable),
        .scan_done        (scan_done),
        .scan_no_eye      (scan_no_eye),
        .scan_hold        (scan_hold),
        .scan_offset      (scan_offset),
        .scan_launch      (scan_launch),
        .scan_phase       (scan_phase),
        .centre_launch    (centre_launch),
        .centre_phase     (centre_phase),
        .align_enable     (align_enable),
        .align_done       (align_done),
        .align_found      (align_found),
        .align_slip       (align_slip),
        .tap              (tap),
        .clear            (clear),
        .hold             (hold),
        .activity_enable  (activity_enable),
        .launch_code      (launch_code),
        .phase_code       (phase_code),
        .offset_code      (offset_code),
        .slip             (slip),
        .trained          (trained),
        .failed           (failed),
        .reason           (reason),
        .reacquire        (reacquire),
        .busy             (busy),
        .training_time    (training_time)
    );

    registers register_block (
        .clk              (clk),
        .rst_n            (reset_n),
        .reg_write        (reg_write),
        .reg_addr         (reg_addr),
        .reg_wdata        (reg_wdata),
        .reg_rdata        (reg_rdata),
        .start            (start),
        .clear_status     (clear_status),
        .clear_errors     (clear_errors),
        .settle_cycles    (settle_cycles),
        .reacquire_cycles (reacquire_cycles),
        .clear_cycles     (clear_cycles),
        .lock_words       (lock_words),
        .lock_timeout     (lock_timeout),
        .dwell_words      (dwell_words),
        .watchdog_limit   (watchdog_limit),
        .refresh_words    (refresh_words),
        .resettle_words   (resettle_words),
        .sat_samples      (sat_samples),
        .signal_words     (signal_words),
        .max_hold         (max_hold),
        .debug_index      (debug_index),
        .min_opening      (min_opening),
        .code_reacquire   (code_reacquire),
        .align_timeout    (align_timeout),
        .align_words      (align_words),
        .trained          (trained),
        .failed           (failed),
        .reason           (reason),
        .reacquire        (reacquire),
        .busy             (busy),
        .locked           (locked),
        .hold             (hold),
        .run_hold         (run_hold_sync),
        .activity_enable  (activity_enable),
        .tap              (tap),
        .launch_code      (launch_code),
        .phase_code       (phase_code),
        .offset_code      (offset_code),
        .slip             (slip),
        .error_count      (error_count),
        .debug_count      (debug_count),
        .training_time    (training_time),
        .best_count       (best_count),
        .run_length       (run_length)
    );

endmodule
