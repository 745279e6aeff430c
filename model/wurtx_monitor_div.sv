// Monitor divide-by-16 of the divide-by-2 output, held low while disabled.
`timescale 1ns / 1fs

module wurtx_monitor_div (
    input  logic mon_en,
    input  int   edges,        // divide-by-2 edges asked for, from the oscillator
    output int   cycles,
    output int   answered,
    output logic mon_clk
);

    // The counter runs on, so enabling it starts the output on a whole cycle of the divider.
    initial begin
        mon_clk = 1'b0;
        cycles = 8;
        answered = 0;
    end

    always @(edges) if (edges > 0) begin
        mon_clk = (mon_en === 1'b1) ? ~mon_clk : 1'b0;
        answered <= edges;
    end

endmodule
