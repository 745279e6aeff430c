// Multi-modulus divider with its ratio retimed on its own output edge, and the forced slip.
`timescale 1ns / 1fs

module wurtx_mmd (
    input  logic       ready,
    input  logic [4:0] ratio,
    input  logic       slip,          // a rising edge swallows the next output edge
    input  int         edges,         // divide-by-2 edges asked for, from the oscillator
    output int         cycles,        // divide-by-2 cycles to the next edge asked for
    output int         answered,
    output logic       div_clk,
    output int         errors
);

    localparam int RATIO_MIN = 8;
    localparam int RATIO_MAX = 31;

    // The output pulse is shorter than the shortest cycle (8 divide-by-2 periods, 5 ns), and only
    // its rising edge carries timing.
    localparam real HIGH_NS = 3.0;

    int retimed;
    bit swallow;

    initial begin
        div_clk = 1'b0;
        retimed = 15;
        swallow = 0;
        cycles = 1;
        answered = 0;
        errors = 0;
    end

    always @(posedge slip) swallow = 1;

    // Each cycle starts on the output's rising edge, where the retiming register takes the word. The
    // answer moves in the NBA region, after the cycle count has reached the oscillator.
    always @(edges) if (edges > 0) begin
        if (^ratio === 1'bx || ratio < RATIO_MIN) begin
            errors++;
            $error("mmd: ratio word %0d loaded at %.3f ns is outside %0d to %0d", ratio, $realtime,
                   RATIO_MIN, RATIO_MAX);
            retimed = RATIO_MIN;
        end else begin
            retimed = ratio;
        end
        cycles = retimed;
        answered <= edges;
        if (swallow) begin
            swallow = 0;
        end else begin
            div_clk = 1'b1;
            div_clk <= #(HIGH_NS) 1'b0;
        end
    end

endmodule
