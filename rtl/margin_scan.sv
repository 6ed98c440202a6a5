// Margin scan and eye centre

module margin_scan (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [7:0]  code_reacquire,
    input  logic [7:0]  lock_timeout,
    input  logic [7:0]  dwell_words,
    input  logic [4:0]  min_opening,
    input  logic        locked,
    input  logic        word_error,
    input  logic [5:0]  debug_index,
    output logic [4:0]  debug_count,
    output logic        checker_restart,
    output logic        hold,
    output logic [3:0]  offset_code,
    output logic [1:0]  launch_code,
    output logic [3:0]  phase_code,
    output logic        done,
    output logic        no_eye,
    output logic [1:0]  centre_launch,
    output logic [3:0]  centre_phase,
    output logic [4:0]  best_count,
    output logic [4:0]  run_length
);

    // A sampling point is {launch code, phase code}. Each point steps the 16 ladder codes, holding the
    // loop for one code at a time, and only its count of passing codes is kept. A point qualifies for a
    // run only if it also passes at code 8, where the loop runs once trained.

    typedef enum logic [2:0] {
        IDLE, REACQUIRE, HOLD, LOCK, DWELL, RESTORE, CENTRE, FINISHED
    } state_e;

    state_e      state;
    logic [7:0]  wait_count;
    logic [7:0]  step;
    logic [3:0]  code;
    logic        code_error;
    logic [4:0]  count;
    logic        centre_pass;

    logic [4:0]  best_length;
    logic [3:0]  best_start;
    logic [1:0]  best_launch;
    logic [4:0]  best_distance;
    logic [4:0]  run_count;
    logic [3:0]  run_start;
    logic [5:0]  run_centre;
    logic [4:0]  run_distance;

    logic [4:0]  total;
    logic        last_code;
    logic        good;
    logic        new_run;
    logic [4:0]  grown_length;
    logic [3:0]  grown_start;
    logic [5:0]  grown_centre;
    logic [4:0]  grown_distance;
    logic        better;

    assign checker_restart = state == HOLD;
    assign done            = state == FINISHED;
    assign run_length      = best_length;

    // count the code that ends now, and judge the point after its last code
    assign total     = count + {4'd0, !code_error};
    assign last_code = code == 4'd15;
    assign good      = centre_pass && total >= min_opening;
    assign new_run   = phase_code == 4'd0 || run_count == 5'd0;

    // start or grow a run of phase codes, tracking its doubled centre's distance from code 8
    assign grown_length   = new_run ? 5'd1 : run_count + 5'd1;
    assign grown_start    = new_run ? phase_code : run_start;
    assign grown_centre   = new_run ? {1'b0, phase_code, 1'b0} : run_centre + 6'd1;
    assign grown_distance = new_run ? (phase_code[3] ? {phase_code - 4'd8, 1'b0} : {4'd8 - phase_code, 1'b0}) :
                            run_centre < 6'd16 ? run_distance - 5'd1 : run_distance + 5'd1;

    // keep the earlier run when length and distance both tie
    assign better = grown_length > best_length ||
                    (grown_length == best_length && grown_distance < best_distance);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            wait_count    <= '0;
            step          <= '0;
            code          <= '0;
            code_error    <= 1'b0;
            count         <= '0;
            centre_pass   <= 1'b0;
            hold          <= 1'b0;
            offset_code   <= 4'd8;
            launch_code   <= 2'd1;
            phase_code    <= 4'd8;
            no_eye        <= 1'b0;
            best_count    <= '0;
            best_length   <= '0;
            best_start    <= '0;
            best_launch   <= '0;
            best_distance <= '0;
            run_count     <= '0;
            run_start     <= '0;
            run_centre    <= '0;
            run_distance  <= '0;
            centre_launch <= 2'd1;
            centre_phase  <= 4'd8;
            debug_count   <= '0;
        end else if (!enable) begin
            state       <= IDLE;
            hold        <= 1'b0;
            offset_code <= 4'd8;
        end else begin
            unique case (state)
                // start at the first point with no runs
                IDLE: begin
                    state         <= REACQUIRE;
                    wait_count    <= '0;
                    code          <= '0;
                    count         <= '0;
                    centre_pass   <= 1'b0;
                    launch_code   <= '0;
                    phase_code    <= '0;
                    no_eye        <= 1'b0;
                    best_count    <= '0;
                    best_length   <= '0;
                    best_distance <= '0;
                    run_count     <= '0;
                    debug_count   <= '0;
                end

                // let the loop find its null at the ladder centre
                REACQUIRE: begin
                    hold <= 1'b0;
                    if (wait_count >= code_reacquire) begin
                        state <= HOLD;
                        hold  <= 1'b1;
                    end else begin
                        wait_count <= wait_count + 8'd1;
                    end
                end

                // hold first, then move the ladder, so the loop never sees the step
                HOLD: begin
                    state       <= LOCK;
                    step        <= '0;
                    code_error  <= 1'b0;
                    offset_code <= code;
                end

                // wait for lock, bounded by the time-out
                LOCK: begin
                    step <= step + 8'd1;
                    if (locked) begin
                        state <= DWELL;
                        step  <= 8'd1;
                    end else if (step >= lock_timeout) begin
                        state      <= RESTORE;
                        code_error <= 1'b1;
                    end
                end

                // count errors over the dwell
                DWELL: begin
                    step <= step + 8'd1;
                    if (word_error) begin
                        code_error <= 1'b1;
                    end
                    if (step >= dwell_words) begin
                        state <= RESTORE;
                    end
                end

                // put the ladder back at its centre before the loop closes, then move to the next code or point
                RESTORE: begin
                    offset_code <= 4'd8;
                    wait_count  <= '0;
                    code        <= code + 4'd1;
                    count       <= last_code ? 5'd0 : total;
                    state       <= REACQUIRE;
                    if (code == 4'd8) begin
                        centre_pass <= !code_error;
                    end
                    if (last_code) begin
                        if (total > best_count) begin
                            best_count <= total;
                        end
                        if ({launch_code, phase_code} == debug_index) begin
                            debug_count <= total;
                        end
                        if (good) begin
                            run_count    <= grown_length;
                            run_start    <= grown_start;
                            run_centre   <= grown_centre;
                            run_distance <= grown_distance;
                            if (better) begin
                                best_length   <= grown_length;
                                best_start    <= grown_start;
                                best_launch   <= launch_code;
                                best_distance <= grown_distance;
                            end
                        end else begin
                            run_count <= '0;
                        end
                        {launch_code, phase_code} <= {launch_code, phase_code} + 6'd1;
                        if ({launch_code, phase_code} == 6'd63) begin
                            state <= CENTRE;
                            hold  <= 1'b0;
                        end
                    end
                end

                // take the middle code of the best run, the lower one for an even length
                CENTRE: begin
                    state <= FINISHED;
                    if (best_length == 5'd0) begin
                        no_eye <= 1'b1;
                    end else begin
                        centre_launch <= best_launch;
                        centre_phase  <= best_start + 4'((best_length - 5'd1) >> 1);
                    end
                end

                FINISHED: ;
            endcase
        end
    end

endmodule
