// Self-synchronising PRBS7 checker

module prbs_checker (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [15:0] word,
    input  logic        restart,
    input  logic        clear_count,
    input  logic [5:0]  lock_words,
    output logic        locked,
    output logic        word_error,
    output logic [15:0] error_count
);

    // Every bit is predicted from the seven received before it, so no word alignment is needed.
    // One wrong bit on the line fails its own prediction and the two that use it (n + 6, n + 7),
    // so a single line error counts as three checker errors.
    // A constant stream predicts itself without error, so an all-zero or all-one word counts as one
    // more error. PRBS7 never holds 16 equal bits, so a live line is never charged for it.

    logic [6:0]  history;
    logic        primed;
    logic        checked;
    logic [15:0] errors;
    logic        constant;
    logic [4:0]  word_count;
    logic [5:0]  run;

    logic [22:0] stream;
    logic [15:0] mismatch;
    logic [4:0]  ones;
    logic [16:0] sum;

    // predict each bit from the stream bits 7 and 6 before it
    assign stream = {word, history};
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            mismatch[i] = stream[i + 7] ^ stream[i] ^ stream[i + 1];
        end
    end

    // count the word's errors in a tree of small adders
    always_comb begin
        logic [1:0] pairs [8];
        logic [2:0] quads [4];
        logic [3:0] octets [2];
        for (int i = 0; i < 8; i++) begin
            pairs[i] = {1'b0, errors[2 * i]} + {1'b0, errors[2 * i + 1]};
        end
        for (int i = 0; i < 4; i++) begin
            quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
        end
        for (int i = 0; i < 2; i++) begin
            octets[i] = {1'b0, quads[2 * i]} + {1'b0, quads[2 * i + 1]};
        end
        ones = {1'b0, octets[0]} + {1'b0, octets[1]};
    end

    assign word_error = checked && (errors != 16'h0000 || constant);
    assign locked     = run >= lock_words;
    assign sum        = {1'b0, error_count} + {12'h000, word_count};

    // keep the last seven bits; the first word after reset has no history and is not checked
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history <= '0;
            primed  <= 1'b0;
            checked <= 1'b0;
            errors  <= '0;
            constant <= 1'b0;
        end else begin
            history <= word[15:9];
            primed  <= 1'b1;
            checked <= primed;
            errors  <= primed ? mismatch : 16'h0000;
            constant <= primed && (word == 16'h0000 || word == 16'hffff);
        end
    end

    // count clean words since the last error or restart
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            run <= '0;
        end else if (restart || word_error) begin
            run <= '0;
        end else if (checked && !locked) begin
            run <= run + 6'd1;
        end
    end

    // accumulate the errors, saturating at all ones
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            word_count  <= '0;
            error_count <= '0;
        end else begin
            word_count <= ones + {4'h0, constant};
            if (clear_count) begin
                word_count  <= '0;
                error_count <= '0;
            end else if (sum[16]) begin
                error_count <= 16'hffff;
            end else begin
                error_count <= sum[15:0];
            end
        end
    end

endmodule
