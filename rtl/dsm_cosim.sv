// Wrapper that runs the modulator under ngspice d_cosim with one input and one output vector.
`timescale 1ns / 1ps

module dsm_cosim #(
    parameter int INT_PART = 15,
    parameter int FRAC = 655360  // 0.625 x 2^20
) (
    input  logic [1:0] control,  // {rst_n, clk}
    output logic [4:0] r
);

    dsm modulator (
        .clk(control[0]),
        .rst_n(control[1]),
        .enable(1'b1),
        .int_part(5'(INT_PART)),
        .frac(20'(FRAC)),
        .dither_en(1'b1),
        .r(r),
        .range_error()
    );

endmodule
