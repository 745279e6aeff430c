// Frequency counter on the monitor clock, shared by the monitor and the band search.
`timescale 1ns / 1ps

module freq_monitor (
    input  logic        clk,              // reference, rising edge
    input  logic        rst_n,
    input  logic        mon_clk,
    input  logic        mon_rst_n,
    input  logic [24:0] target,           // {int_part, frac}, the MMD ratio M x 2^20
    input  logic        target_write,     // one cycle after a write of INTEGER or FRACTION
    input  logic        monitor_en,       // repeated 2^14-cycle windows while high
    input  logic        measure_start,    // band search window, taken when measure_ready is high
    input  logic [1:0]  measure_window,   // 192, 512 or 768 cycles
    output logic        measure_ready,
    output logic        measure_done,
    output logic [15:0] edge_count,       // both edges of mon_clk in the last search window
    output logic        flag,
    output logic [15:0] monitor_count     // rising edges of mon_clk in the last monitor window
);

    localparam int TRIAL_CYCLES = 192;
    localparam int END_CYCLES = 512;
    localparam int LAST_CYCLES = 768;
    localparam int MONITOR_CYCLES = 16384;
    localparam int TIMEOUT_CYCLES = 64;
    localparam int PPM_DIVISOR = 5000;     // 200 ppm

    // REFERENCE SIDE: GATE AND HANDSHAKE
    typedef enum logic [1:0] {IDLE, GATE, WAIT, RELEASE} phase_t;

    phase_t phase;
    logic gate;
    logic ack;
    logic req;
    logic [14:0] gate_timer;
    logic [6:0] wait_timer;
    logic for_monitor;
    logic discard;
    logic req_meta, req_sync;
    logic [15:0] captured_edges;
    logic [14:0] captured_rising;

    assign measure_ready = (phase == IDLE) && !req_sync && !ack && !monitor_en;

    // A monitor window is discarded when the loop opens or the target changes under it, since its
    // count would be compared with a target that it did not measure.
    logic stale;
    assign stale = for_monitor && (!monitor_en || target_write);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            req_meta <= 1'b0;
            req_sync <= 1'b0;
        end else begin
            req_meta <= req;
            req_sync <= req_meta;
        end
    end

    // MONITOR DECISION
    // The count is compared as count x 2^10 against {int_part, frac}, which is 512 N x 2^10, so the
    // fractional part of the target is kept. A target rounded to whole counts would move the 200 ppm
    // threshold (3.2 counts) by up to half a count.
    logic signed [26:0] monitor_error;
    logic [25:0] monitor_error_size;
    logic [38:0] scaled_error;
    logic monitor_off;

    assign monitor_error = $signed({2'b00, captured_rising, 10'b0}) - $signed({2'b00, target});
    assign monitor_error_size = monitor_error[26] ? 26'(-monitor_error) : monitor_error[25:0];
    assign scaled_error = 39'(monitor_error_size) * 39'(PPM_DIVISOR);
    assign monitor_off = scaled_error > 39'(target);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= IDLE;
            gate <= 1'b0;
            ack <= 1'b0;
            gate_timer <= '0;
            wait_timer <= '0;
            for_monitor <= 1'b0;
            discard <= 1'b0;
            measure_done <= 1'b0;
            edge_count <= '0;
            flag <= 1'b0;
            monitor_count <= '0;
        end else begin
            measure_done <= 1'b0;
            if (!monitor_en) flag <= 1'b0;

            case (phase)
                IDLE: begin
                    // A late request from a window that timed out is acknowledged here.
                    ack <= req_sync;
                    if (!req_sync && !ack) begin
                        if (monitor_en) begin
                            gate <= 1'b1;
                            gate_timer <= 15'(MONITOR_CYCLES - 1);
                            for_monitor <= 1'b1;
                            discard <= 1'b0;
                            phase <= GATE;
                        end else if (measure_start) begin
                            gate <= 1'b1;
                            case (measure_window)
                                2'd0: gate_timer <= 15'(TRIAL_CYCLES - 1);
                                2'd1: gate_timer <= 15'(END_CYCLES - 1);
                                default: gate_timer <= 15'(LAST_CYCLES - 1);
                            endcase
                            for_monitor <= 1'b0;
                            discard <= 1'b0;
                            phase <= GATE;
                        end
                    end
                end

                GATE: begin
                    if (stale) begin
                        gate <= 1'b0;
                        discard <= 1'b1;
                        wait_timer <= '0;
                        phase <= WAIT;
                    end else if (gate_timer == 0) begin
                        gate <= 1'b0;
                        wait_timer <= '0;
                        phase <= WAIT;
                    end else begin
                        gate_timer <= gate_timer - 1'b1;
                    end
                end

                WAIT: begin
                    wait_timer <= wait_timer + 1'b1;
                    if (stale) discard <= 1'b1;
                    if (req_sync || wait_timer == 7'(TIMEOUT_CYCLES)) begin
                        ack <= 1'b1;
                        phase <= RELEASE;
                        if (!discard && !stale) begin
                            if (for_monitor) begin
                                monitor_count <= req_sync ? {1'b0, captured_rising} : 16'd0;
                                flag <= req_sync ? monitor_off : 1'b1;
                            end else begin
                                edge_count <= req_sync ? captured_edges : 16'd0;
                                measure_done <= 1'b1;
                            end
                        end
                    end
                end

                RELEASE: begin
                    if (!req_sync) begin
                        ack <= 1'b0;
                        phase <= IDLE;
                    end
                end

                default: phase <= IDLE;
            endcase
        end
    end

    // MONITOR SIDE: RISING EDGES
    // The gate is synchronised separately in the rising and the falling domain. Each counter then
    // holds exactly the edges of its polarity inside the reference window, so their sum resolves
    // half a monitor period.
    logic gate_rise_1, gate_rise_2, gate_rise_3, gate_rise_4;
    logic [14:0] rising_count;
    logic ack_meta, ack_sync;

    always_ff @(posedge mon_clk or negedge mon_rst_n) begin
        if (!mon_rst_n) begin
            gate_rise_1 <= 1'b0;
            gate_rise_2 <= 1'b0;
            gate_rise_3 <= 1'b0;
            gate_rise_4 <= 1'b0;
            rising_count <= '0;
        end else begin
            gate_rise_1 <= gate;
            gate_rise_2 <= gate_rise_1;
            gate_rise_3 <= gate_rise_2;
            gate_rise_4 <= gate_rise_3;
            if (gate_rise_1 && !gate_rise_2) rising_count <= '0;
            else if (gate_rise_2) rising_count <= rising_count + 1'b1;
        end
    end

    // MONITOR SIDE: FALLING EDGES
    logic gate_fall_1, gate_fall_2;
    logic [14:0] falling_count;

    always_ff @(negedge mon_clk or negedge mon_rst_n) begin
        if (!mon_rst_n) begin
            gate_fall_1 <= 1'b0;
            gate_fall_2 <= 1'b0;
            falling_count <= '0;
        end else begin
            gate_fall_1 <= gate;
            gate_fall_2 <= gate_fall_1;
            if (gate_fall_1 && !gate_fall_2) falling_count <= '0;
            else if (gate_fall_2) falling_count <= falling_count + 1'b1;
        end
    end

    // RESULT HANDSHAKE
    // The result is taken two rising edges after the rising counter stops. The falling counter has
    // then been still for more than a period.
    always_ff @(posedge mon_clk or negedge mon_rst_n) begin
        if (!mon_rst_n) begin
            ack_meta <= 1'b0;
            ack_sync <= 1'b0;
            req <= 1'b0;
            captured_edges <= '0;
            captured_rising <= '0;
        end else begin
            ack_meta <= ack;
            ack_sync <= ack_meta;
            if (gate_rise_4 && !gate_rise_3) begin
                captured_edges <= 16'(rising_count) + 16'(falling_count);
                captured_rising <= rising_count;
                req <= 1'b1;
            end else if (ack_sync) begin
                req <= 1'b0;
            end
        end
    end

endmodule
