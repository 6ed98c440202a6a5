// Word alignment on the framing word

module word_align #(
    parameter logic [15:0] FRAMING = 16'hed14
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [15:0] rx_word,
    input  logic [7:0]  timeout,
    input  logic [3:0]  match_words,
    output logic [3:0]  slip,
    output logic        done,
    output logic        found
);

    // Words assembled before a new slip reaches the deserializer are skipped
    localparam logic [2:0] SLIP_SETTLE = 3'd4;

    logic [7:0]  elapsed;
    logic [3:0]  in_row;
    logic [2:0]  settle;
    logic [15:0] hits;
    logic [3:0]  rotation;
    logic        rotated;
    logic        complete;

    // find the rotation of the framing word that arrived, rx_word[k] = FRAMING[k + r]
    always_comb begin
        rotation = '0;
        for (int r = 0; r < 16; r++) begin
            hits[r] = rx_word == 16'((FRAMING >> r) | (FRAMING << (16 - r)));
            if (hits[r]) begin
                rotation = 4'(r);
            end
        end
    end

    assign rotated  = hits[15:1] != '0;
    assign complete = settle == '0 && hits[0] && in_row + 4'd1 >= match_words;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            elapsed <= '0;
            in_row  <= '0;
            settle  <= '0;
            slip    <= '0;
            done    <= 1'b0;
            found   <= 1'b0;
        end else if (!enable) begin
            elapsed <= '0;
            in_row  <= '0;
            settle  <= '0;
            slip    <= '0;
            done    <= 1'b0;
            found   <= 1'b0;
        end else if (!done) begin
            elapsed <= elapsed + 8'd1;

            // a word r bits ahead of the boundary needs a slip r bits earlier
            if (settle != '0) begin
                settle <= settle - 3'd1;
            end else if (hits[0]) begin
                in_row <= in_row + 4'd1;
            end else if (rotated) begin
                slip    <= slip - rotation;
                settle  <= SLIP_SETTLE;
                in_row  <= '0;
            end else begin
                in_row  <= '0;
            end

            // stop on enough framing words in a row, or give up at the time-out
            if (complete) begin
                done  <= 1'b1;
                found <= 1'b1;
            end else if (elapsed >= timeout) begin
                done <= 1'b1;
            end
        end
    end

endmodule
