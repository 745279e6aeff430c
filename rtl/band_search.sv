// Coarse band search that counts the monitor clock with vctrl preset.
`timescale 1ns / 1ps

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        run,             // high while the sequencer searches; low aborts
    input  logic [24:0] target,          // {int_part, frac}, the MMD ratio M x 2^20
    input  logic        measure_ready,
    input  logic        measure_done,
    input  logic [15:0] edge_count,
    output logic        measure_start,
    output logic        measure_long,
    output logic [4:0]  band,
    output logic [1:0]  preset_sel,
    output logic        done,
    output logic        fail
);

    localparam int SETTLE_CYCLES = 8;
    localparam int END_SETTLE_CYCLES = 64;
    // Half a band step on the 512-cycle count, 2.5 counts x 2^14. The corners' tuning tables have
    // steps of 3.7 to 5.6 counts (11.4 to 17.5 MHz), and the threshold sits at half a typical one.
    localparam logic [31:0] HALF_STEP = 32'd40960;

    localparam logic [1:0] PRESET_MID = 2'b00;
    localparam logic [1:0] PRESET_LOW = 2'b01;
    localparam logic [1:0] PRESET_HIGH = 2'b10;

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, END_SETTLE, END_COUNT, FINISH, PARKED} state_t;

    state_t state;
    logic [4:0] code;
    logic [2:0] bit_index;
    logic [4:1] decisions;              // 1: the trial band ran faster than the target
    logic [6:0] timer;
    logic [4:0] chosen;
    logic toward_top;                   // end count at band 0 rather than band 31

    // COUNT ARITHMETIC
    // Both edges of fout/32 over 256 cycles give 16 N = 32 M counts, and over 512 cycles 64 M.
    // Shifting the count left by 15 or 14 puts it on the scale of {int_part, frac} = M x 2^20, so
    // no fractional part of the target is dropped. A target truncated to whole counts would bias
    // every decision by up to one count (6.25 MHz on the short window), half the reach of a band.
    logic [31:0] short_scaled, long_scaled, target_wide;
    logic signed [32:0] long_error;
    logic short_fast, long_fast;

    assign short_scaled = {1'b0, edge_count, 15'b0};
    assign long_scaled = {2'b0, edge_count, 14'b0};
    assign target_wide = {7'b0, target};
    assign short_fast = short_scaled > target_wide;
    assign long_fast = long_scaled > target_wide;
    assign long_error = $signed({1'b0, long_scaled}) - $signed({1'b0, target_wide});

    // TRIAL CODES
    logic [4:0] kept_code, next_trial;
    logic [5:0] adjusted;
    logic all_same;

    assign kept_code = short_fast ? band : code;
    assign next_trial = kept_code | (5'd1 << (bit_index - 3'd1));

    // One band towards the target when the last count is off by more than half a step. Band code 0
    // is the highest frequency, so a fast count moves to the next code up.
    always_comb begin
        if (long_error > $signed({1'b0, HALF_STEP})) adjusted = {1'b0, band} + 6'd1;
        else if (long_error < -$signed({1'b0, HALF_STEP})) adjusted = {1'b0, band} - 6'd1;
        else adjusted = {1'b0, band};
    end

    assign all_same = long_fast ? (&decisions[4:1]) : ~(|decisions[4:1]);

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            code <= '0;
            bit_index <= '0;
            decisions <= '0;
            timer <= '0;
            chosen <= '0;
            toward_top <= 1'b0;
            band <= 5'd16;
            preset_sel <= PRESET_MID;
            measure_start <= 1'b0;
            measure_long <= 1'b0;
            done <= 1'b0;
            fail <= 1'b0;
        end else begin
            measure_start <= 1'b0;
            done <= 1'b0;

            if (!run) begin
                state <= IDLE;
                preset_sel <= PRESET_MID;
            end else case (state)
                IDLE: begin
                    code <= '0;
                    bit_index <= 3'd4;
                    decisions <= '0;
                    band <= 5'd16;
                    preset_sel <= PRESET_MID;
                    fail <= 1'b0;
                    timer <= 7'(SETTLE_CYCLES);
                    state <= SETTLE;
                end

                SETTLE: begin
                    if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else if (measure_ready) begin
                        measure_start <= 1'b1;
                        measure_long <= (bit_index == 0);
                        state <= COUNT;
                    end
                end

                COUNT: begin
                    if (measure_done) begin
                        if (bit_index != 0) begin
                            decisions[bit_index] <= short_fast;
                            code <= kept_code;
                            band <= next_trial;
                            bit_index <= bit_index - 1'b1;
                            timer <= 7'(SETTLE_CYCLES);
                            state <= SETTLE;
                        end else begin
                            if (all_same) begin
                                // Every decision went one way, so the band at that end has not
                                // been counted where the target lies. It is counted again with
                                // vctrl at the window end facing the target. Only band 31 can step
                                // past the last code here.
                                chosen <= adjusted[5] ? 5'd31 : adjusted[4:0];
                                toward_top <= !long_fast;
                                band <= long_fast ? 5'd31 : 5'd0;
                                preset_sel <= long_fast ? PRESET_LOW : PRESET_HIGH;
                                timer <= 7'(END_SETTLE_CYCLES);
                                state <= END_SETTLE;
                            end else begin
                                band <= adjusted[4:0];
                                state <= FINISH;
                            end
                        end
                    end
                end

                END_SETTLE: begin
                    if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else if (measure_ready) begin
                        measure_start <= 1'b1;
                        measure_long <= 1'b0;
                        state <= END_COUNT;
                    end
                end

                END_COUNT: begin
                    if (measure_done) begin
                        preset_sel <= PRESET_MID;
                        if (toward_top ? (short_scaled < target_wide) : short_fast) begin
                            fail <= 1'b1;
                        end else begin
                            band <= chosen;
                        end
                        state <= FINISH;
                    end
                end

                FINISH: begin
                    done <= 1'b1;
                    state <= PARKED;
                end

                PARKED: ;

                default: state <= IDLE;
            endcase
        end
    end

endmodule
