// Start-up sequencer from reset release to lock.
`timescale 1ns / 1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       div_clk,
    input  logic       enable,
    input  logic       restart,
    input  logic       override_en,
    input  logic       hold,          // opens a locked loop with vctrl held, for the monitor self-test
    input  logic       search_done,
    input  logic       search_fail,
    input  logic       lock,
    input  logic       slipped,
    output logic [3:0] state,
    output logic       bias_en,
    output logic       mon_en,
    output logic       preset,
    output logic       search_run,
    output logic       dsm_en,
    output logic       pfd_en,
    output logic       monitor_en,
    output logic       failed
);

    localparam int BIAS_CYCLES = 100;
    localparam int PRESET_CYCLES = 32;
    localparam int ALIGN_CYCLES = 128;
    localparam int ALIGN_WARMUP = 4;
    localparam int ACQUIRE_CYCLES = 4096;

    localparam logic [3:0] OFF = 4'd0;
    localparam logic [3:0] BIAS = 4'd1;
    localparam logic [3:0] PRESET = 4'd2;
    localparam logic [3:0] SEARCH = 4'd3;
    localparam logic [3:0] ALIGN = 4'd4;
    localparam logic [3:0] CLOSE = 4'd5;
    localparam logic [3:0] ACQUIRE = 4'd6;
    localparam logic [3:0] LOCKED = 4'd7;
    localparam logic [3:0] HOLD = 4'd8;
    localparam logic [3:0] FAILED = 4'd9;

    logic [11:0] timer;
    logic align_preset;                 // vctrl stays preset while aligning after a search
    logic retried;                      // the last acquisition failed

    // DIV PHASE
    // While aligning, the modulator is off and the MMD runs at a ratio under the target, so the div
    // edge moves earlier on every reference cycle. A div level sampled low and then high on the
    // rising reference edge marks the cycle in which the div edge crossed it. The modulator starts
    // two cycles later and the PFD one cycle after that, with the div edge a few div2 periods ahead,
    // instead of at a random phase that can kick vctrl by several hundred millivolts.
    logic [2:0] div_level;
    logic crossed;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) div_level <= '0;
        else div_level <= {div_level[1:0], div_clk};
    end

    assign crossed = div_level[1] && !div_level[2];

    // OUTPUTS BY STATE
    assign bias_en = (state != OFF);
    assign mon_en = (state != OFF);
    assign preset = (state == BIAS) || (state == PRESET) || (state == SEARCH) || (state == FAILED)
                    || (state == ALIGN && align_preset);
    assign dsm_en = (state == CLOSE) || (state == ACQUIRE) || (state == LOCKED) || (state == HOLD);
    assign pfd_en = (state == ACQUIRE) || (state == LOCKED);

    // The monitor drops out for the cycle in which the loop opens, so that no window spans both.
    assign monitor_en = (state == LOCKED && !hold) || (state == HOLD);
    assign failed = (state == FAILED);
    assign search_run = (state == SEARCH);

    // TRANSITIONS
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= OFF;
            timer <= '0;
            align_preset <= 1'b0;
            retried <= 1'b0;
        end else begin
            if (timer != 0) timer <= timer - 1'b1;

            if (!enable) begin
                state <= OFF;
            end else if (restart || state == OFF) begin
                state <= BIAS;
                timer <= 12'(BIAS_CYCLES - 1);
                retried <= 1'b0;
            end else begin
                case (state)
                    BIAS: begin
                        if (timer == 0) begin
                            state <= PRESET;
                            timer <= 12'(PRESET_CYCLES - 1);
                        end
                    end

                    PRESET: begin
                        if (timer == 0) begin
                            if (override_en) begin
                                state <= ALIGN;
                                timer <= 12'(ALIGN_CYCLES - 1);
                                align_preset <= 1'b1;
                            end else begin
                                state <= SEARCH;
                            end
                        end
                    end

                    SEARCH: begin
                        if (search_done) begin
                            if (search_fail) begin
                                state <= FAILED;
                            end else begin
                                state <= ALIGN;
                                timer <= 12'(ALIGN_CYCLES - 1);
                                align_preset <= 1'b1;
                            end
                        end
                    end

                    // Without a crossing (a stopped div clock), the loop closes when the time is up.
                    ALIGN: begin
                        if ((crossed && timer < 12'(ALIGN_CYCLES - ALIGN_WARMUP)) || timer == 0)
                            state <= CLOSE;
                    end

                    CLOSE: begin
                        state <= ACQUIRE;
                        timer <= 12'(ACQUIRE_CYCLES - 1);
                    end

                    // An acquisition fails when a window reads other than 32 before lock, or when
                    // it runs out of time. The first failure searches again, and a second in a row
                    // ends in FAILED, because a target that the loop cannot reach would otherwise
                    // send it round the search for ever.
                    ACQUIRE: begin
                        if (lock) begin
                            state <= LOCKED;
                            retried <= 1'b0;
                        end else if (slipped || timer == 0) begin
                            if (retried) begin
                                state <= FAILED;
                            end else begin
                                state <= PRESET;
                                timer <= 12'(PRESET_CYCLES - 1);
                                retried <= 1'b1;
                            end
                        end
                    end

                    // A loss of lock searches again.
                    LOCKED: begin
                        if (hold) begin
                            state <= HOLD;
                        end else if (!lock) begin
                            state <= PRESET;
                            timer <= 12'(PRESET_CYCLES - 1);
                        end
                    end

                    HOLD: begin
                        if (!hold) begin
                            state <= ALIGN;
                            timer <= 12'(ALIGN_CYCLES - 1);
                            align_preset <= 1'b0;
                        end
                    end

                    FAILED: ;

                    default: state <= OFF;
                endcase
            end
        end
    end

endmodule
