// Loopback stub for the logic's unit tests (a test stub, not the model)

`timescale 1ns / 1ps

module loopback_stub (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [1:0]  mode,
    input  logic        idle,
    input  logic [15:0] tx_word,
    input  logic [1:0]  tap,
    input  logic        hold,
    input  logic [1:0]  launch_code,
    input  logic [3:0]  phase_code,
    input  logic [3:0]  offset_code,
    input  logic        bit_order,
    output logic [15:0] rx_word,
    output logic [4:1]  sat
);

    // Modes 0 and 3 have a known pass window, mode 1 never passes and mode 2 keeps tap 1 saturated.
    // Mode 3 reads tap 4 clear at tap 1 but tap 2 saturated once the tap has moved.

    logic [15:0] delayed [2];
    logic [15:0] swapped;

    // pass window in bit order 0 only; the expected centre is launch 2, phase 6
    function automatic logic passes(input logic [1:0] launch, input logic [3:0] phase, input logic [3:0] offset);
        case (launch)
            2'd0: return phase <= 4'd7 && offset >= 4'd7 && offset <= 4'd8;
            2'd1: return offset == 4'd8;
            2'd2: return (phase >= 4'd3 && phase <= 4'd9 && offset >= 4'd4 && offset <= 4'd12) ||
                         (phase == 4'd10 && offset >= 4'd5 && offset <= 4'd11) ||
                         (phase == 4'd2 && offset >= 4'd7 && offset <= 4'd9);
            default: return phase >= 4'd8 && offset >= 4'd4 && offset <= 4'd12;
        endcase
    endfunction

    always_comb begin
        for (int i = 0; i < 16; i++)
            swapped[i] = delayed[1][i ^ 1];
        case (mode)
            2'd0, 2'd1: sat = 4'b1100;
            2'd2:       sat = 4'b1111;
            default:    sat = tap == 2'd0 ? 4'b1000 : 4'b1110;
        endcase
    end

    // deliver the sent words two words late, swapped in the wrong bit order, with an error outside the window
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            delayed[0] <= '0;
            delayed[1] <= '0;
            rx_word    <= '0;
        end else begin
            delayed[0] <= tx_word;
            delayed[1] <= delayed[0];
            if (idle)
                rx_word <= 16'h0000;
            else if (bit_order)
                rx_word <= swapped;
            else if ((mode == 2'd0 || mode == 2'd3) && passes(launch_code, phase_code, offset_code))
                rx_word <= delayed[1];
            else
                rx_word <= delayed[1] ^ 16'h0100;
        end
    end

    // the ladder must move only while the loop is held
    always @(posedge clk) begin
        if (rst_n && !hold && offset_code != 4'd8)
            $display("error: offset code %0d with the loop closed", offset_code);
    end

endmodule
