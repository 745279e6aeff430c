// LC oscillator and divide-by-2: frequency from the band tables at vctrl, edges from the accumulated phase.
`timescale 1ns / 1fs

module wurtx_oscillator
    import wurtx_model_pkg::*;
(
    input  logic       ready,
    input  logic       running,            // bias on
    input  logic       loop_closed,        // extrapolation is only reported with the loop closed
    input  logic [4:0] band,
    input  real        offset_ppm,
    input  real        trajectory_t0_ns,
    input  real        trajectory_a,
    input  real        trajectory_b,
    input  real        trajectory_c0, trajectory_c1, trajectory_c2,
    input  real        trajectory_rate0, trajectory_rate1, trajectory_rate2,
    input  int         trajectory_version,
    input  int         mmd_cycles,         // divide-by-2 cycles to the MMD's next edge
    input  int         mmd_answered,
    output int         mmd_edges,
    input  int         monitor_cycles,
    input  int         monitor_answered,
    output int         monitor_edges,
    output real        fout_hz,
    output real        phase_cycles,       // divide-by-2 cycles at phase_ns
    output real        phase_ns,
    output int         late_edges,
    output int         warnings
);

    // An MMD edge is due once the phase is within 2e-6 of a cycle of it (about 1.3 fs), and counted late
    // beyond 1e-4 of a cycle past it.
    localparam real DUE = 2e-6;
    localparam real LATE = 1e-4;
    localparam int SIMPSON_STEPS = 16;

    // INPUTS IN FORCE
    // Each input is copied here only after the phase has been carried up to the moment it changed.
    real t0_ns, a, b;
    real c[0:2];
    real rate[0:2];
    int  band_code;
    real scale;
    bit  on;
    int  version;
    bit  started;
    bit  outside;

    initial begin
        version = 0;
        started = 0;
        outside = 0;
        mmd_edges = 0;
        monitor_edges = 0;
        late_edges = 0;
        warnings = 0;
        fout_hz = 0.0;
        phase_cycles = 0.0;
        phase_ns = 0.0;
    end

    // TUNING
    function automatic real vctrl_at(input real at_ns);
        real tau;
        real sum;
        tau = (at_ns - t0_ns) * 1e-9;
        sum = a + b * tau;
        for (int k = 0; k < 3; k++) if (c[k] != 0.0) sum += c[k] * $exp(rate[k] * tau);
        return sum;
    endfunction

    function automatic real vctrl_integral(input real from_ns, input real to_ns);
        real start, span, sum;
        start = (from_ns - t0_ns) * 1e-9;
        span = (to_ns - from_ns) * 1e-9;
        sum = a * span + b * span * (start + span / 2.0);
        for (int k = 0; k < 3; k++)
            if (c[k] != 0.0) sum += c[k] * $exp(rate[k] * start) * grow(rate[k], span);
        return sum;
    endfunction

    function automatic real frequency(input real vctrl);
        return on ? scale * band_frequency(band_code, vctrl) : 0.0;
    endfunction

    // Divide-by-2 cycles from one time to another. The band table is linear between its points, so
    // the integral is exact while vctrl stays on one segment. Simpson's rule covers a crossing.
    real v_from, v_to;   // vctrl at the ends of the last span

    function automatic real cycles_between(input real from_ns, input real to_ns);
        real span_s, step_ns, sum;
        int segment;
        v_to = vctrl_at(to_ns);
        if (!on || to_ns <= from_ns) return 0.0;
        span_s = (to_ns - from_ns) * 1e-9;
        segment = band_segment(band_code, v_from);
        if (segment == band_segment(band_code, v_to))
            return 0.5 * scale * (band_freq[band_code][segment] * span_s + band_slope(band_code, segment)
                   * (vctrl_integral(from_ns, to_ns) - band_vctrl[band_code][segment] * span_s));
        step_ns = (to_ns - from_ns) / SIMPSON_STEPS;
        sum = frequency(v_from) + frequency(v_to);
        for (int i = 1; i < SIMPSON_STEPS; i++)
            sum += ((i % 2) ? 4.0 : 2.0) * frequency(vctrl_at(from_ns + i * step_ns));
        return 0.5 * sum * step_ns * 1e-9 / 3.0;
    endfunction

    task automatic advance(input real now_ns);
        real vctrl;
        if (now_ns == phase_ns) return;
        v_from = v_to;
        phase_cycles += cycles_between(phase_ns, now_ns);
        phase_ns = now_ns;
        vctrl = v_to;
        fout_hz = frequency(vctrl);
        if (on && loop_closed && band_outside(band_code, vctrl)) begin
            if (!outside) begin
                warnings++;
                $warning("oscillator: vctrl %.4f V at %.3f ns is beyond band %0d's table, extrapolated",
                         vctrl, now_ns, band_code);
            end
            outside = 1;
        end else begin
            outside = 0;
        end
    endtask

    // INPUT CHANGES
    always @(ready or running or band or offset_ppm or trajectory_version) if (ready && trajectory_version > 0) begin
        if (started) advance($realtime);
        t0_ns = trajectory_t0_ns;
        a = trajectory_a;
        b = trajectory_b;
        c[0] = trajectory_c0;
        c[1] = trajectory_c1;
        c[2] = trajectory_c2;
        rate[0] = trajectory_rate0;
        rate[1] = trajectory_rate1;
        rate[2] = trajectory_rate2;
        band_code = (^band === 1'bx) ? 0 : int'(band);
        scale = 1.0 + offset_ppm * 1e-6;
        on = running;
        if (!started) phase_ns = $realtime;
        started = 1;
        v_to = vctrl_at($realtime);
        fout_hz = frequency(v_to);
        version++;
    end

    // EDGE TIMES
    // The MMD's edges are placed to a few femtoseconds: the channel sleeps until the predicted time or
    // until an input changes, then looks again. The prediction takes the highest of the frequencies now,
    // halfway and at the estimate, so it wakes early rather than late. The monitor's edges only need to be
    // counted, so that channel sleeps once on the frequency now and fires within 0.01 of a cycle.
    localparam real COARSE = 0.01;

    task automatic sleep_until(input real target, input bit precise, output real remaining);
        real rate_now, rate_mid, rate_end, wait_s;
        int seen;
        forever begin
            seen = version;
            advance($realtime);
            remaining = target - phase_cycles;
            if (remaining <= (precise ? DUE : COARSE)) return;
            rate_now = fout_hz / 2.0;
            if (rate_now <= 0) begin
                wait (version != seen);
            end else if (!precise) begin
                #(remaining / rate_now * 1e9);
            end else begin
                wait_s = remaining / rate_now;
                if (remaining > 1e-3) begin
                    rate_end = frequency(vctrl_at($realtime + wait_s * 1e9)) / 2.0;
                    rate_mid = frequency(vctrl_at($realtime + wait_s * 0.5e9)) / 2.0;
                    if (rate_mid > rate_end) rate_end = rate_mid;
                    if (rate_end > rate_now) wait_s = remaining / rate_end;
                end
                fork
                    #(wait_s * 1e9);
                    wait (version != seen);
                join_any
                disable fork;
            end
        end
    endtask

    real mmd_target, mmd_remaining, monitor_target, monitor_remaining;

    always begin : mmd_channel
        wait (started);
        mmd_target = $floor(phase_cycles) + 1.0;
        forever begin
            sleep_until(mmd_target, 1'b1, mmd_remaining);
            if (mmd_remaining < -LATE) begin
                late_edges++;
                $warning("oscillator: MMD edge at %.6f ns is %.2e cycles late", $realtime, -mmd_remaining);
            end
            mmd_edges++;
            wait (mmd_answered == mmd_edges);
            mmd_target += mmd_cycles;
        end
    end

    always begin : monitor_channel
        wait (started);
        monitor_target = $floor(phase_cycles) + 1.0;
        forever begin
            sleep_until(monitor_target, 1'b0, monitor_remaining);
            monitor_edges++;
            wait (monitor_answered == monitor_edges);
            monitor_target += monitor_cycles;
        end
    end

endmodule
