// Phase detector and charge pump: the measured charge per reference cycle, delivered over the pulse.
`timescale 1ns / 1fs

module wurtx_pfd_pump
    import wurtx_model_pkg::*;
(
    input  logic       ready,
    input  logic       ref_clk,
    input  logic       div_clk,
    input  logic       pfd_en,
    input  logic       bias_en,
    input  logic [1:0] trim,
    output real        current_a,          // positive raises vctrl
    output real        correction_c,       // charge still owed for the last pulse
    output real        correction_span_s,  // spread evenly over this span, ending now
    output int         corrections,        // counts published corrections
    output real        phase_error_s,      // of the last cycle, positive when the reference leads
    output int         cycles,
    output int         errors
);

    localparam int IDLE = 0, UP = 1, DOWN = 2;

    int  state;
    real first_edge_ns;
    real delivering_a;

    initial begin
        state = IDLE;
        current_a = 0.0;
        correction_c = 0.0;
        correction_span_s = 0.0;
        corrections = 0;
        phase_error_s = 0.0;
        cycles = 0;
        errors = 0;
    end

    // A bench scales the pump's charge with +pump_scale=X, and 0 leaves a loop that does not pull.
    real pump_scale = 1.0;

    initial void'($value$plusargs("pump_scale=%f", pump_scale));

    function automatic real trim_scale();
        return pump_scale * (real'(trim) + 3.0) / 4.0;
    endfunction

    // CHARGE OF ONE CYCLE
    // The pump's mean gain flows while the pulse lasts, and the curve's remainder (its offset, slope
    // error and kinks) follows at the closing edge as an equivalent pulse over the same span.
    task automatic close_pulse(input real error_s);
        real charge, span;
        span = (error_s < 0) ? -error_s : error_s;
        charge = (span < pfd_dead_s) ? 0.0 : trim_scale() * pump_charge(error_s);
        correction_c = charge - delivering_a * span;
        correction_span_s = span;
        current_a = 0.0;
        delivering_a = 0.0;
        phase_error_s = error_s;
        cycles++;
        state = IDLE;

        // The count moves after the charge and span, so the filter never reads them stale.
        corrections <= corrections + 1;
    endtask

    function automatic bit active();
        return ready && pfd_en && bias_en;
    endfunction

    // EDGES
    always @(posedge ref_clk) if (active()) begin
        case (state)
            IDLE: begin
                state = UP;
                first_edge_ns = $realtime;
                delivering_a = trim_scale() * pump_gain();
                current_a = delivering_a;
            end
            DOWN: close_pulse(-($realtime - first_edge_ns) * 1e-9);
            UP: begin
                errors++;
                $error("pfd: reference edge at %.3f ns lost, up pulse open since %.3f ns",
                       $realtime, first_edge_ns);
            end
        endcase
    end

    always @(posedge div_clk) if (active()) begin
        case (state)
            IDLE: begin
                state = DOWN;
                first_edge_ns = $realtime;
                delivering_a = -trim_scale() * pump_gain();
                current_a = delivering_a;
            end
            UP: close_pulse(($realtime - first_edge_ns) * 1e-9);
            default: ;
        endcase
    end

    // An open pulse is dropped with the enable, as the PFD's flip-flops are reset.
    always @(pfd_en or bias_en) if (!(pfd_en && bias_en)) begin
        state = IDLE;
        delivering_a = 0.0;
        current_a = 0.0;
    end

endmodule
