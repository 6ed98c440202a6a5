// Margin scan and eye centre

module margin_scan (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] reacquire_cycles,
    input  logic [7:0]  lock_timeout,
    input  logic [7:0]  dwell_words,
    input  logic        locked,
    input  logic        word_error,
    input  logic [6:0]  map_index,
    output logic [4:0]  map_data,
    output logic        checker_restart,
    output logic        hold,
    output logic [3:0]  offset_code,
    output logic [1:0]  launch_code,
    output logic [3:0]  phase_code,
    output logic        bit_order,
    output logic        done,
    output logic        no_eye,
    output logic        centre_order,
    output logic [1:0]  centre_launch,
    output logic [3:0]  centre_phase,
    output logic [4:0]  best_count,
    output logic [4:0]  run_length
);

    // A sampling point is {bit order, launch code, phase code}, 128 in all, and indexes the map.
    // The map is read through an address register and a data register, so an entry arrives two
    // cycles after its index and the searches run two entries behind.

    typedef enum logic [3:0] {
        IDLE, REACQUIRE, HOLD, SET, LOCK, DWELL, RECORD, RELEASE, BEST, RUNS, CENTRE, FINISHED
    } state_t;

    state_t            state;
    logic [15:0]       wait_count;
    logic [7:0]        step;
    logic [7:0]        search;
    logic [3:0]        offset_point;
    logic [6:0]        point;
    logic              point_error;
    logic [127:0][4:0] pass_map;
    logic [6:0]        read_address;
    logic [4:0]        entry;
    logic [6:0]        entry_index;

    logic [4:0]        best_length;
    logic [3:0]        best_start;
    logic [2:0]        best_pair;
    logic [4:0]        best_distance;
    logic [4:0]        run_count;
    logic [3:0]        run_start;
    logic [5:0]        run_centre;
    logic [4:0]        run_distance;

    logic [6:0]        map_address;
    logic              searching;
    logic              good;
    logic              new_run;
    logic [3:0]        entry_phase;
    logic [4:0]        grown_length;
    logic [3:0]        grown_start;
    logic [5:0]        grown_centre;
    logic [4:0]        grown_distance;
    logic              better;

    // share one read port between the scan, the searches and the register block
    assign searching   = state == BEST || state == RUNS;
    assign map_address = searching ? search[6:0] :
                         (state == IDLE || state == FINISHED) ? map_index : point;
    assign map_data    = entry;

    assign checker_restart = state == SET;
    assign done            = state == FINISHED;
    assign run_length      = best_length;

    // judge an entry against half the best count
    assign good        = entry != 5'd0 && {entry, 1'b0} >= {1'b0, best_count};
    assign entry_phase = entry_index[3:0];
    assign new_run     = entry_phase == 4'd0 || run_count == 5'd0;

    // start or grow a run of phase codes, tracking its doubled centre's distance from code 8
    assign grown_length   = new_run ? 5'd1 : run_count + 5'd1;
    assign grown_start    = new_run ? entry_phase : run_start;
    assign grown_centre   = new_run ? {1'b0, entry_phase, 1'b0} : run_centre + 6'd1;
    assign grown_distance = new_run ? (entry_phase[3] ? {entry_phase - 4'd8, 1'b0} : {4'd8 - entry_phase, 1'b0}) :
                            run_centre < 6'd16 ? run_distance - 5'd1 : run_distance + 5'd1;
    // keep the earlier run when length and distance both tie
    assign better = grown_length > best_length ||
                    (grown_length == best_length && grown_distance < best_distance);

    // read the map through two registers
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            read_address <= '0;
            entry        <= '0;
            entry_index  <= '0;
        end else begin
            read_address <= map_address;
            entry        <= pass_map[read_address];
            entry_index  <= read_address;
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            wait_count    <= '0;
            step          <= '0;
            search        <= '0;
            offset_point  <= '0;
            point         <= '0;
            point_error   <= 1'b0;
            hold          <= 1'b0;
            offset_code   <= 4'd8;
            launch_code   <= 2'd1;
            phase_code    <= 4'd8;
            bit_order     <= 1'b0;
            no_eye        <= 1'b0;
            best_count    <= '0;
            best_length   <= '0;
            best_start    <= '0;
            best_pair     <= '0;
            best_distance <= '0;
            run_count     <= '0;
            run_start     <= '0;
            run_centre    <= '0;
            run_distance  <= '0;
            centre_order  <= 1'b0;
            centre_launch <= 2'd1;
            centre_phase  <= 4'd8;
        end else if (!enable) begin
            state       <= IDLE;
            hold        <= 1'b0;
            offset_code <= 4'd8;
        end else begin
            case (state)
                // start a new scan with an empty map
                IDLE: begin
                    state         <= REACQUIRE;
                    wait_count    <= '0;
                    offset_point  <= '0;
                    point         <= '0;
                    no_eye        <= 1'b0;
                    best_count    <= '0;
                    best_length   <= '0;
                    best_distance <= '0;
                    run_count     <= '0;
                end

                // let the loop find its null at the ladder centre
                REACQUIRE: begin
                    hold        <= 1'b0;
                    offset_code <= 4'd8;
                    if (wait_count >= reacquire_cycles) begin
                        state <= HOLD;
                        hold  <= 1'b1;
                    end else begin
                        wait_count <= wait_count + 16'd1;
                    end
                end

                // hold first, then move the ladder, so the loop never sees the step
                HOLD: begin
                    state       <= SET;
                    offset_code <= offset_point;
                end

                // set the point's codes and restart the checker
                SET: begin
                    state       <= LOCK;
                    step        <= '0;
                    point_error <= 1'b0;
                    bit_order   <= point[6];
                    launch_code <= point[5:4];
                    phase_code  <= point[3:0];
                end

                // wait for lock, bounded by the time-out
                LOCK: begin
                    step <= step + 8'd1;
                    if (locked) begin
                        state <= DWELL;
                        step  <= 8'd1;
                    end else if (step >= lock_timeout) begin
                        state       <= RECORD;
                        point_error <= 1'b1;
                    end
                end

                // count errors over the dwell
                DWELL: begin
                    step <= step + 8'd1;
                    if (word_error)
                        point_error <= 1'b1;
                    if (step >= dwell_words)
                        state <= RECORD;
                end

                // credit the point (below) and step to the next one
                RECORD: begin
                    point <= point + 7'd1;
                    if (point == 7'd127)
                        state <= RELEASE;
                    else
                        state <= SET;
                end

                // put the ladder back at its centre before the loop closes
                RELEASE: begin
                    offset_code <= 4'd8;
                    wait_count  <= '0;
                    search      <= '0;
                    if (offset_point == 4'd15) begin
                        state <= BEST;
                        hold  <= 1'b0;
                    end else begin
                        state        <= REACQUIRE;
                        offset_point <= offset_point + 4'd1;
                    end
                end

                // find the best pass count
                BEST: begin
                    search <= search + 8'd1;
                    if (search >= 8'd2 && entry > best_count)
                        best_count <= entry;
                    if (search == 8'd129) begin
                        search <= '0;
                        if (entry == 5'd0 && best_count == 5'd0) begin
                            state  <= FINISHED;
                            no_eye <= 1'b1;
                        end else begin
                            state <= RUNS;
                        end
                    end
                end

                // find the longest run of good phase codes within each pair of bit order and launch code
                RUNS: begin
                    search <= search + 8'd1;
                    if (search >= 8'd2) begin
                        if (good) begin
                            run_count    <= grown_length;
                            run_start    <= grown_start;
                            run_centre   <= grown_centre;
                            run_distance <= grown_distance;
                            if (better) begin
                                best_length   <= grown_length;
                                best_start    <= grown_start;
                                best_pair     <= entry_index[6:4];
                                best_distance <= grown_distance;
                            end
                        end else begin
                            run_count <= '0;
                        end
                    end
                    if (search == 8'd129)
                        state <= CENTRE;
                end

                // take the middle code of the best run, the lower one for an even length
                CENTRE: begin
                    state         <= FINISHED;
                    centre_order  <= best_pair[2];
                    centre_launch <= best_pair[1:0];
                    centre_phase  <= best_start + 4'((best_length - 5'd1) >> 1);
                end

                FINISHED: ;

                default: state <= IDLE;
            endcase
        end
    end

    // Credit a point that locked and dwelt without error. The first offset row writes every
    // entry afresh, which clears the map without a 640-flop clear net.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            pass_map <= '0;
        else if (enable && state == RECORD && offset_point == 4'd0)
            pass_map[point] <= {4'd0, !point_error};
        else if (enable && state == RECORD && !point_error)
            pass_map[point] <= entry + 5'd1;
    end

endmodule
