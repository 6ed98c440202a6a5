// Training sequencer and word-level hold

module tap_sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        clear_status,
    input  logic [4:1]  sat,
    input  logic [15:0] rx_word,
    input  logic        run_hold,
    input  logic [15:0] clear_cycles,
    input  logic [15:0] settle_cycles,
    input  logic [15:0] reacquire_cycles,
    input  logic [15:0] watchdog_limit,
    input  logic [7:0]  refresh_words,
    input  logic [15:0] resettle_words,
    input  logic [7:0]  sat_samples,
    input  logic [7:0]  signal_words,
    input  logic [15:0] max_hold,
    output logic        scan_enable,
    input  logic        scan_done,
    input  logic        scan_no_eye,
    input  logic        scan_hold,
    input  logic [3:0]  scan_offset,
    input  logic [1:0]  scan_launch,
    input  logic [3:0]  scan_phase,
    input  logic [1:0]  centre_launch,
    input  logic [3:0]  centre_phase,
    output logic        align_enable,
    input  logic        align_done,
    input  logic        align_found,
    input  logic [3:0]  align_slip,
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
    output logic [2:0]  reason,
    output logic        reacquire,
    output logic        busy,
    output logic [15:0] training_time
);

    localparam logic [2:0] SATURATED    = 3'd1;
    localparam logic [2:0] NO_EYE       = 3'd2;
    localparam logic [2:0] WATCHDOG     = 3'd3;
    localparam logic [2:0] NO_SIGNAL    = 3'd4;
    localparam logic [2:0] NO_ALIGNMENT = 3'd5;

    typedef enum logic [3:0] {
        POWER_CLEAR, IDLE, CLEAR, SETTLE, JUDGE, SETTLE_TAP, JUDGE_TAP, SCAN, FINAL, ALIGN, TRAINED, FAILED
    } state_e;

    state_e      state;
    logic [15:0] count;
    logic        loop_hold;
    logic [21:0] elapsed;
    logic        gate;
    logic [7:0]  active_words;
    logic [15:0] hold_cycles;
    logic [15:0] resettle_count;
    logic [7:0]  window_count;
    logic [7:0]  quiet_words;
    logic [4:1]  sat_last;
    logic [7:0]  sat_run;

    logic        settled;
    logic [1:0]  last_clear;
    logic        tap_saturated;
    logic        idle_word;
    logic        timed_out;
    logic        sat_steady;
    logic        no_signal;
    logic        judged;

    assign busy          = state == CLEAR || state == SETTLE || state == JUDGE || state == SETTLE_TAP ||
                           state == JUDGE_TAP || state == SCAN || state == FINAL || state == ALIGN;
    assign hold          = state == TRAINED ? gate : loop_hold;
    assign scan_enable   = state == SCAN;
    assign align_enable  = state == ALIGN;
    assign training_time = elapsed[21:6];

    // Enable the receiver's run-length hold only once training has ended. At a small input the offset that
    // the loop leaves on tap 1 can exceed the input's half swing, so an enable after tap 1's settle sees
    // constant decisions and locks the loop out of the new tap, and in the margin scan it disturbed the
    // loop's re-acquisition between points.
    assign activity_enable = trained;

    // pick the highest tap whose stage and all stages before it are unsaturated
    assign last_clear = sat[2] ? 2'd0 :
                        sat[3] ? 2'd1 :
                        sat[4] ? 2'd2 : 2'd3;

    // read the selected tap and every tap before it
    assign tap_saturated = sat[1] || (tap >= 2'd1 && sat[2]) || (tap >= 2'd2 && sat[3]) ||
                           (tap == 2'd3 && sat[4]);

    assign settled   = count >= settle_cycles;
    assign idle_word = rx_word == 16'h0000 || rx_word == 16'hffff;

    // Count constant words over a window at every judgement, once the loop has settled on the tap.
    // The line is judged only on the tap that training keeps, because before the loop acts, and on
    // tap 1 at a small input, the offset left makes the samplers decide a constant on a live line.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            window_count <= '0;
            quiet_words  <= '0;
        end else if (state != JUDGE && state != JUDGE_TAP) begin
            window_count <= '0;
            quiet_words  <= '0;
        end else if (window_count < signal_words) begin
            window_count <= window_count + 8'd1;
            if (idle_word) begin
                quiet_words <= quiet_words + 8'd1;
            end
        end
    end

    // no signal when more than half of the window's words are constant
    assign no_signal = {quiet_words, 1'b0} > {1'b0, signal_words};

    // count equal saturation samples in a row, never while the loop is held
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sat_last <= '0;
            sat_run  <= '0;
        end else begin
            sat_last <= sat;
            if (hold || sat != sat_last) begin
                sat_run <= '0;
            end else if (sat_run != '1) begin
                sat_run <= sat_run + 8'd1;
            end
        end
    end

    assign sat_steady = !hold && {1'b0, sat_run} + 9'd1 >= {1'b0, sat_samples};
    assign judged     = sat_steady && window_count >= signal_words;

    // time the training and stop it at the watchdog
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            elapsed   <= '0;
            timed_out <= 1'b0;
        end else if (start) begin
            elapsed   <= '0;
            timed_out <= 1'b0;
        end else begin
            if (busy && elapsed != '1) begin
                elapsed <= elapsed + 22'd1;
            end
            timed_out <= busy && elapsed[21:6] >= watchdog_limit;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state       <= POWER_CLEAR;
            count       <= '0;
            tap         <= 2'd0;
            clear       <= 1'b1;
            loop_hold   <= 1'b0;
            launch_code <= 2'd1;
            phase_code  <= 4'd8;
            offset_code <= 4'd8;
            slip        <= 4'd0;
            trained     <= 1'b0;
            failed      <= 1'b0;
            reason      <= 3'd0;
        end else if (start) begin
            state       <= CLEAR;
            count       <= '0;
            tap         <= 2'd0;
            clear       <= 1'b1;
            loop_hold   <= 1'b0;
            launch_code <= 2'd1;
            phase_code  <= 4'd8;
            offset_code <= 4'd8;
            slip        <= 4'd0;
            trained     <= 1'b0;
            failed      <= 1'b0;
            reason      <= 3'd0;
        end else if (timed_out && busy) begin
            state  <= FAILED;
            failed <= 1'b1;
            reason <= WATCHDOG;
        end else begin
            unique case (state)
                // clear the integrator once after reset
                POWER_CLEAR: begin
                    count <= count + 16'd1;
                    if (count >= clear_cycles) begin
                        state <= IDLE;
                        clear <= 1'b0;
                    end
                end

                IDLE: ;

                // clear the integrator with the loop closed on tap 1
                CLEAR: begin
                    count <= count + 16'd1;
                    if (count >= clear_cycles) begin
                        state <= SETTLE;
                        count <= '0;
                        clear <= 1'b0;
                    end
                end

                // let the loop remove the offset before saturation is judged
                SETTLE: begin
                    count <= count + 16'd1;
                    if (settled) begin
                        state <= JUDGE;
                    end
                end

                // fail if tap 1 is still saturated, else move to the last unsaturated tap
                JUDGE: begin
                    count <= '0;
                    if (judged) begin
                        if (sat[1]) begin
                            state  <= FAILED;
                            failed <= 1'b1;
                            reason <= SATURATED;
                        end else if (last_clear == 2'd0 && no_signal) begin
                            state  <= FAILED;
                            failed <= 1'b1;
                            reason <= NO_SIGNAL;
                        end else if (last_clear == 2'd0) begin
                            state <= SCAN;
                        end else begin
                            state <= SETTLE_TAP;
                            tap   <= last_clear;
                        end
                    end
                end

                // let the loop settle on the new tap
                SETTLE_TAP: begin
                    count <= count + 16'd1;
                    if (settled) begin
                        state <= JUDGE_TAP;
                    end
                end

                // fall back one tap while the selected one reads saturated
                JUDGE_TAP: begin
                    count <= '0;
                    if (judged) begin
                        if (!tap_saturated && no_signal) begin
                            state  <= FAILED;
                            failed <= 1'b1;
                            reason <= NO_SIGNAL;
                        end else if (!tap_saturated) begin
                            state <= SCAN;
                        end else if (tap == 2'd0) begin
                            state  <= FAILED;
                            failed <= 1'b1;
                            reason <= SATURATED;
                        end else begin
                            state <= SETTLE_TAP;
                            tap   <= tap - 2'd1;
                        end
                    end
                end

                // follow the margin scan's codes until it ends
                SCAN: begin
                    loop_hold   <= scan_hold;
                    offset_code <= scan_offset;
                    launch_code <= scan_launch;
                    phase_code  <= scan_phase;
                    if (scan_done && scan_no_eye) begin
                        state  <= FAILED;
                        failed <= 1'b1;
                        reason <= NO_EYE;
                    end else if (scan_done) begin
                        state <= FINAL;
                    end
                end

                // re-acquire at the centre's codes
                FINAL: begin
                    count       <= count + 16'd1;
                    loop_hold   <= 1'b0;
                    offset_code <= 4'd8;
                    launch_code <= centre_launch;
                    phase_code  <= centre_phase;
                    if (count >= reacquire_cycles) begin
                        state <= ALIGN;
                    end
                end

                // follow the word aligner's slip while the far end sends the framing word
                ALIGN: begin
                    slip <= align_slip;
                    if (align_done && align_found) begin
                        state   <= TRAINED;
                        trained <= 1'b1;
                    end else if (align_done) begin
                        state  <= FAILED;
                        failed <= 1'b1;
                        reason <= NO_ALIGNMENT;
                    end
                end

                TRAINED: ;

                // return to the first step's codes with the loop closed
                FAILED: begin
                    clear       <= 1'b0;
                    tap         <= 2'd0;
                    loop_hold   <= 1'b0;
                    launch_code <= 2'd1;
                    phase_code  <= 4'd8;
                    offset_code <= 4'd8;
                    slip        <= 4'd0;
                    if (clear_status) begin
                        state  <= IDLE;
                        failed <= 1'b0;
                        reason <= 3'd0;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // hold the loop from the first word without a transition, or under run_hold, until enough busy words
    // refresh it
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gate         <= 1'b0;
            active_words <= '0;
            hold_cycles  <= '0;
            reacquire    <= 1'b0;
            resettle_count <= '0;
        end else if (state != TRAINED || start) begin
            gate         <= 1'b0;
            active_words <= '0;
            hold_cycles  <= '0;
            reacquire    <= 1'b0;
            resettle_count <= '0;
        end else begin
            if (idle_word || run_hold) begin
                gate         <= 1'b1;
                active_words <= '0;
            end else if (gate) begin
                if (active_words + 8'd1 >= refresh_words) begin
                    gate         <= 1'b0;
                    active_words <= '0;
                end else begin
                    active_words <= active_words + 8'd1;
                end
            end

            // ask for a re-acquisition after a long hold
            if (!gate) begin
                hold_cycles <= '0;
            end else begin
                if (hold_cycles != '1) begin
                    hold_cycles <= hold_cycles + 16'd1;
                end
                if (hold_cycles >= max_hold) begin
                    reacquire <= 1'b1;
                end
            end

            // Keep asking until the loop has integrated enough unheld busy words in a row to settle.
            // An idle word or a word under the receiver's run-length hold restarts the count, because
            // the loop was held or moved again.
            if (gate || idle_word || run_hold) begin
                resettle_count <= '0;
            end else if (reacquire) begin
                if (resettle_count + 16'd1 >= resettle_words) begin
                    reacquire      <= 1'b0;
                    resettle_count <= '0;
                end else begin
                    resettle_count <= resettle_count + 16'd1;
                end
            end
        end
    end

endmodule
