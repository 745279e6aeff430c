// Third-order CIFF delta-sigma modulator that sets the MMD ratio on the reference falling edge.
`timescale 1ns / 1ps

module dsm #(
    parameter logic [4:0] RESET_RATIO = 5'd15,
    parameter int RATIO_MIN = 8,
    parameter int RATIO_MAX = 31
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        enable,
    input  logic [4:0]  int_part,
    input  logic [19:0] frac,
    input  logic        dither_en,
    output logic [4:0]  r,
    output logic        range_error  // R left RATIO_MIN..RATIO_MAX, r holds the limit
);

    localparam int FRAC_BITS = 20;
    localparam int WIDTH = 26;  // sign, 5 integer bits, 20 fraction bits

    // STATE
    logic signed [WIDTH-1:0] x1, x2, x3;
    logic [22:0] lfsr;

    // INPUT WITH DITHER
    logic dither;
    logic signed [WIDTH-1:0] u;

    assign dither = dither_en & lfsr[22];
    assign u = WIDTH'(frac) + WIDTH'(dither);

    // FEEDFORWARD SUM AND QUANTIZER
    // The states only hold shaped quantization error, so w stays inside [-3, 5) and y inside -3..4.
    logic signed [WIDTH-1:0] w, y_scaled, error_in;
    logic signed [5:0] y;

    assign w = u + 3 * x1 + 3 * x2 + x3;
    assign y = 6'(w >>> FRAC_BITS);
    assign y_scaled = WIDTH'(y) <<< FRAC_BITS;
    assign error_in = u - y_scaled;

    // RATIO AND RANGE CHECK
    logic signed [6:0] ratio;
    logic [4:0] ratio_word, r_next;
    logic range_next;

    assign ratio = 7'(signed'({2'b00, int_part})) + (enable ? 7'(y) : 7'sd0);
    assign ratio_word = ratio[4:0];

    always_comb begin
        if (ratio < 7'(RATIO_MIN)) begin
            r_next = 5'(RATIO_MIN);
            range_next = 1'b1;
        end else if (ratio > 7'(RATIO_MAX)) begin
            r_next = 5'(RATIO_MAX);
            range_next = 1'b1;
        end else begin
            r_next = ratio_word;
            range_next = 1'b0;
        end
    end

    // REGISTERS
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            x1 <= '0;
            x2 <= '0;
            x3 <= '0;
            lfsr <= 23'h5a3c96;
            r <= RESET_RATIO;
            range_error <= 1'b0;
        end else begin
            r <= r_next;
            range_error <= range_next;
            if (enable) begin
                x1 <= x1 + error_in;
                x2 <= x2 + x1;
                x3 <= x3 + x2;
                lfsr <= {lfsr[21:0], lfsr[22] ^ lfsr[17]};
            end else begin
                x1 <= '0;
                x2 <= '0;
                x3 <= '0;
            end
        end
    end

endmodule
