// PRBS7 generator

module prbs_generator (
    input  logic        clk,
    input  logic        rst_n,
    output logic [15:0] word
);

    logic [6:0]  state;
    logic [6:0]  next_state;
    logic [15:0] next_word;

    // step x^7 + x^6 + 1 sixteen times, bit 0 first
    function automatic logic [22:0] advance(input logic [6:0] from);
        logic [6:0]  bits;
        logic [15:0] out;
        bits = from;
        for (int i = 0; i < 16; i++) begin
            out[i] = bits[6] ^ bits[5];
            bits   = {bits[5:0], out[i]};
        end
        return {bits, out};
    endfunction

    assign {next_state, next_word} = advance(state);

    // start from the all-ones seed
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= 7'h7f;
            word  <= 16'h0000;
        end else begin
            state <= next_state;
            word  <= next_word;
        end
    end

endmodule
