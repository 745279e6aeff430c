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
    output logic [1:0]  measure_window,  // 192, 512 or 768 cycles, as coded in freq_monitor
    output logic [4:0]  band,
    output logic [1:0]  preset_sel,
    output logic        done,
    output logic        fail
);

    localparam int SETTLE_CYCLES = 8;
    localparam int END_SETTLE_CYCLES = 64;

    localparam logic [1:0] TRIAL_WINDOW = 2'd0;
    localparam logic [1:0] END_WINDOW = 2'd1;
    localparam logic [1:0] LAST_WINDOW = 2'd2;

    // One band towards the target when the last count is off by more than 4.25 counts (8.85 MHz).
    // The largest step in the corners' tables is 18.2 MHz and the least reach of a band 11.6 MHz,
    // so the threshold must lie between 18.2 + 2.1 - 11.6 = 8.7 MHz and 11.6 - 2.1 = 9.5 MHz, where
    // 2.1 MHz is one count of the 768-cycle window.
    localparam logic [33:0] LAST_THRESHOLD = 34'd139264;      // 4.25 x 2^15
    localparam logic [33:0] ONE_END_COUNT = 34'd16384;        // 2^14

    localparam logic [1:0] PRESET_MID = 2'b00;
    localparam logic [1:0] PRESET_LOW = 2'b01;
    localparam logic [1:0] PRESET_HIGH = 2'b10;

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, END_SETTLE, END_COUNT, FINISH, PARKED} state_t;

    state_t state;
    logic [4:0] code;
    logic [2:0] bit_index;
    logic [6:0] timer;
    logic toward_top;                   // end count at band 0 rather than band 31

    // COUNT ARITHMETIC
    // Both edges of fout/32 over W reference cycles give W M / 8 counts: 24 M on a trial (192
    // cycles), 96 M on the last step (768) and 64 M on the end count (512). Trial and last counts
    // are compared with 3 x {int_part, frac}, the end count with {int_part, frac}, each shifted
    // onto the scale M x 2^20, so no fractional part of the target is dropped.
    logic [33:0] target_wide, target_triple;
    logic [33:0] trial_scaled, last_scaled, end_scaled;
    logic signed [34:0] last_error;
    logic trial_fast, end_short;

    assign target_wide = 34'(target);
    assign target_triple = 34'(target) + 34'({target, 1'b0});
    assign trial_scaled = {1'b0, edge_count, 17'b0};
    assign last_scaled = {3'b0, edge_count, 15'b0};
    assign end_scaled = {4'b0, edge_count, 14'b0};
    assign trial_fast = trial_scaled > target_triple;
    assign last_error = $signed({1'b0, last_scaled}) - $signed({1'b0, target_triple});

    // The end count must clear the target by one count. A count is within one of its exact value,
    // so a target beyond the end band can never pass, while one 6.25 MHz inside always does.
    assign end_short = toward_top ? (end_scaled < target_wide + ONE_END_COUNT)
                                  : (end_scaled + ONE_END_COUNT > target_wide);

    // TRIAL CODES
    logic [4:0] kept_code, next_trial;
    logic [5:0] adjusted;
    logic onto_end;

    assign kept_code = trial_fast ? band : code;
    assign next_trial = kept_code | (5'd1 << (bit_index - 3'd1));

    // Band code 0 is the highest frequency, so a fast count moves to the next code up.
    always_comb begin
        if (last_error > $signed({1'b0, LAST_THRESHOLD})) adjusted = {1'b0, band} + 6'd1;
        else if (last_error < -$signed({1'b0, LAST_THRESHOLD})) adjusted = {1'b0, band} - 6'd1;
        else adjusted = {1'b0, band};
    end

    // The last trial lands on band 1 only when every decision went towards the top, and on band 31
    // only when every one went towards the bottom. A move from there onto band 0, or past band 31,
    // reaches an end band that has not been counted where the target lies.
    assign onto_end = adjusted[5] || adjusted[4:0] == 5'd0;

    // SEQUENCE
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            code <= '0;
            bit_index <= '0;
            timer <= '0;
            toward_top <= 1'b0;
            band <= 5'd16;
            preset_sel <= PRESET_MID;
            measure_start <= 1'b0;
            measure_window <= TRIAL_WINDOW;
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
                        measure_window <= (bit_index == 0) ? LAST_WINDOW : TRIAL_WINDOW;
                        state <= COUNT;
                    end
                end

                COUNT: begin
                    if (measure_done) begin
                        if (bit_index != 0) begin
                            code <= kept_code;
                            band <= next_trial;
                            bit_index <= bit_index - 1'b1;
                            timer <= 7'(SETTLE_CYCLES);
                            state <= SETTLE;
                        end else if (onto_end) begin
                            // The end band is counted with vctrl at the window end facing the
                            // target, and the band stays there whether the count passes or not.
                            toward_top <= !adjusted[5];
                            band <= adjusted[5] ? 5'd31 : 5'd0;
                            preset_sel <= adjusted[5] ? PRESET_LOW : PRESET_HIGH;
                            timer <= 7'(END_SETTLE_CYCLES);
                            state <= END_SETTLE;
                        end else begin
                            band <= adjusted[4:0];
                            state <= FINISH;
                        end
                    end
                end

                END_SETTLE: begin
                    if (timer != 0) begin
                        timer <= timer - 1'b1;
                    end else if (measure_ready) begin
                        measure_start <= 1'b1;
                        measure_window <= END_WINDOW;
                        state <= END_COUNT;
                    end
                end

                END_COUNT: begin
                    if (measure_done) begin
                        preset_sel <= PRESET_MID;
                        fail <= end_short;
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
