// Loopback stub for the logic's unit tests (a test stub, not the model)

`timescale 1ns / 1ps

module loopback_stub (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [2:0]  mode,
    input  logic [3:0]  planted,
    input  logic        idle,
    input  logic [15:0] tx_word,
    input  logic [1:0]  tap,
    input  logic        hold,
    input  logic [1:0]  launch_code,
    input  logic [3:0]  phase_code,
    input  logic [3:0]  offset_code,
    input  logic [3:0]  slip,
    output logic [15:0] rx_word,
    output logic [4:1]  sat
);

    // Modes 0, 3 and 4 have a known pass window, mode 1 never passes and mode 2 keeps tap 1 saturated.
    // Mode 3 reads tap 4 clear at tap 1 but tap 2 saturated once the tap has moved. Mode 4 ignores the
    // slip, so the words never align.

    logic [47:0] sent;
    logic [15:0] word;

    // pass window; the expected centre is launch 2, phase 6, since launch 0's phases 8 to 15 fail at code 8
    function automatic logic passes(input logic [1:0] launch, input logic [3:0] phase, input logic [3:0] offset);
        case (launch)
            2'd0: return (phase <= 4'd7 && offset >= 4'd7 && offset <= 4'd8) || (phase >= 4'd8 && offset >= 4'd11);
            2'd1: return phase >= 4'd4 && phase <= 4'd11 && offset == 4'd8;
            2'd2: return (phase >= 4'd3 && phase <= 4'd9 && offset >= 4'd4 && offset <= 4'd12) ||
                         (phase == 4'd10 && offset >= 4'd5 && offset <= 4'd11) ||
                         (phase == 4'd2 && offset >= 4'd7 && offset <= 4'd9);
            default: return phase >= 4'd8 && offset >= 4'd4 && offset <= 4'd12;
        endcase
    endfunction

    always_comb begin
        case (mode)
            3'd2:    sat = 4'b1111;
            3'd3:    sat = tap == 2'd0 ? 4'b1000 : 4'b1110;
            default: sat = 4'b1100;
        endcase
    end

    // assemble each word planted + slip bits into the last three sent, bit 0 first
    assign word = mode == 3'd4 ? sent[planted +: 16] : sent[{1'b0, planted} + {1'b0, slip} +: 16];

    // deliver the words with an error outside the window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sent    <= '0;
            rx_word <= '0;
        end else begin
            sent <= {tx_word, sent[47:16]};
            if (idle)
                rx_word <= 16'h0000;
            else if (mode != 3'd1 && mode != 3'd2 && passes(launch_code, phase_code, offset_code))
                rx_word <= word;
            else
                rx_word <= word ^ 16'h0100;
        end
    end

    // the ladder must move only while the loop is held
    always @(posedge clk) begin
        if (rst_n && !hold && offset_code != 4'd8)
            $display("error: offset code %0d with the loop closed", offset_code);
    end

endmodule
