// Lock and loss-of-lock detector that counts div edges in 32-cycle reference windows.
`timescale 1ns / 1ps

module lock_detect (
    input  logic clk,          // reference; windows are bounded by its falling edge
    input  logic rst_n,
    input  logic div_clk,
    input  logic div_rst_n,
    input  logic enable,
    input  logic clear_lost,
    output logic lock,
    output logic lock_lost,
    output logic slipped       // a window read off 32 before lock, so the acquisition failed
);

    localparam int WINDOW_CYCLES = 32;
    localparam int GOOD_WINDOWS = 12;

    // DIV EDGE COUNTER
    // The count leaves the div domain in Gray code, so a sample taken while it changes is off by
    // one edge at most.
    logic [5:0] div_count, div_count_next, div_gray;

    assign div_count_next = div_count + 1'b1;

    always_ff @(posedge div_clk or negedge div_rst_n) begin
        if (!div_rst_n) begin
            div_count <= '0;
            div_gray <= '0;
        end else begin
            div_count <= div_count_next;
            div_gray <= div_count_next ^ (div_count_next >> 1);
        end
    end

    // SAMPLES ON THE FALLING EDGE
    // A locked div edge sits within 1.2 ns of the rising reference edge, so the falling edge
    // samples a still counter and a locked window reads exactly 32.
    logic [5:0] gray_meta, gray_sync, sampled, previous;
    logic [4:0] cycle;
    logic [3:0] good;
    logic [5:0] edges;
    logic boundary;

    for (genvar i = 0; i < 6; i++) begin : gray_to_binary
        assign sampled[i] = ^gray_sync[5:i];
    end

    assign edges = sampled - previous;
    assign boundary = (cycle == 5'(WINDOW_CYCLES - 1));

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gray_meta <= '0;
            gray_sync <= '0;
            previous <= '0;
            cycle <= '0;
            good <= '0;
            lock <= 1'b0;
            lock_lost <= 1'b0;
            slipped <= 1'b0;
        end else begin
            gray_meta <= div_gray;
            gray_sync <= gray_meta;
            if (clear_lost) lock_lost <= 1'b0;

            // While disabled the count is followed, so the first window starts with the enable.
            if (!enable) begin
                previous <= sampled;
                cycle <= '0;
                good <= '0;
                lock <= 1'b0;
                slipped <= 1'b0;
            end else begin
                cycle <= cycle + 1'b1;
                if (boundary) begin
                    previous <= sampled;
                    if (edges != 6'(WINDOW_CYCLES)) begin
                        good <= '0;
                        lock <= 1'b0;
                        if (lock) lock_lost <= 1'b1;
                        else slipped <= 1'b1;
                    end else if (!slipped && !lock) begin
                        good <= good + 1'b1;
                        if (good == 4'(GOOD_WINDOWS - 1)) lock <= 1'b1;
                    end
                end
            end
        end
    end

endmodule
