// Known answers for the oscillator, the MMD and the loop filter of the model.
`timescale 1ns / 1fs

module model_known_tb;
    import wurtx_model_pkg::*;

    logic ready = 1'b0;
    int   failures = 0;

    // OSCILLATOR AND MMD ON A GIVEN VCTRL TRAJECTORY
    // Band 0 runs 3.0 GHz at 0.4 V and 3.2 GHz at 0.6 V, so f = 3.1 GHz + 1 GHz/V x (vctrl - 0.5 V).
    real t0_ns = 0.0, a = 0.5, b = 0.0;
    real k0 = 0.0, k1 = 0.0, k2 = 0.0, rate0 = 0.0, rate1 = 0.0, rate2 = 0.0;
    int  version = 0;
    int  mmd_cycles, mmd_answered, mmd_edges, monitor_cycles, monitor_answered, monitor_edges;
    int  late, warnings, mmd_errors;
    real fout, phase, phase_time;
    logic div_clk, mon_clk;

    wurtx_oscillator oscillator (
        .ready, .running(1'b1), .loop_closed(1'b0), .band(5'd0), .offset_ppm(0.0),
        .trajectory_t0_ns(t0_ns), .trajectory_a(a), .trajectory_b(b),
        .trajectory_c0(k0), .trajectory_c1(k1), .trajectory_c2(k2),
        .trajectory_rate0(rate0), .trajectory_rate1(rate1), .trajectory_rate2(rate2),
        .trajectory_version(version),
        .mmd_cycles, .mmd_answered, .mmd_edges, .monitor_cycles, .monitor_answered, .monitor_edges,
        .fout_hz(fout), .phase_cycles(phase), .phase_ns(phase_time), .late_edges(late), .warnings
    );

    wurtx_mmd mmd (
        .ready, .ratio(5'd16), .slip(1'b0), .edges(mmd_edges), .cycles(mmd_cycles),
        .answered(mmd_answered), .div_clk, .errors(mmd_errors)
    );

    wurtx_monitor_div monitor (
        .mon_en(1'b1), .edges(monitor_edges), .cycles(monitor_cycles), .answered(monitor_answered), .mon_clk
    );

    // A wait on a queue's size never wakes in Icarus 13, so the edges are counted as well.
    real edges_ns[$];
    int  edge_count = 0;

    always @(posedge div_clk) if (version < 3) begin
        edges_ns.push_back($realtime);
        edge_count++;
    end

    // LOOP FILTER
    real current = 0.0, correction = 0.0, span = 0.0, vctrl;
    int  corrections = 0, filter_version, filter_errors;
    real f_t0, f_a, f_b, f_c0, f_c1, f_c2, f_r0, f_r1, f_r2;

    wurtx_loop_filter filter (
        .ready, .current_a(current), .correction_c(correction), .correction_span_s(span), .corrections,
        .preset_drive(1'b0), .vpreset_v(0.0), .vctrl_v(vctrl),
        .trajectory_t0_ns(f_t0), .trajectory_a(f_a), .trajectory_b(f_b),
        .trajectory_c0(f_c0), .trajectory_c1(f_c1), .trajectory_c2(f_c2),
        .trajectory_rate0(f_r0), .trajectory_rate1(f_r1), .trajectory_rate2(f_r2),
        .trajectory_version(filter_version), .errors(filter_errors)
    );

    // A second filter takes the same charge as an owed correction spread over the same span.
    real owed = 0.0, owed_span = 0.0, vctrl_owed;
    int  owed_count = 0, owed_version, owed_errors;
    real o_t0, o_a, o_b, o_c0, o_c1, o_c2, o_r0, o_r1, o_r2;

    wurtx_loop_filter owed_filter (
        .ready, .current_a(0.0), .correction_c(owed), .correction_span_s(owed_span), .corrections(owed_count),
        .preset_drive(1'b0), .vpreset_v(0.0), .vctrl_v(vctrl_owed),
        .trajectory_t0_ns(o_t0), .trajectory_a(o_a), .trajectory_b(o_b),
        .trajectory_c0(o_c0), .trajectory_c1(o_c1), .trajectory_c2(o_c2),
        .trajectory_rate0(o_r0), .trajectory_rate1(o_r1), .trajectory_rate2(o_r2),
        .trajectory_version(owed_version), .errors(owed_errors)
    );

    task automatic check(input string what, input real value, input real expected, input real tolerance);
        real error;
        error = value - expected;
        if (error < 0) error = -error;
        $display("%s %s: %.9g, expected %.9g", error <= tolerance ? "pass" : "FAIL", what, value, expected);
        if (error > tolerance) failures++;
    endtask

    function automatic real filter_node(input int node);
        return filter.node_v[node];
    endfunction

    initial begin
        string path;
        real period, ramp_edge, root, total;
        int count;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params");
        load(path);
        ready = 1'b1;
        version = 1;

        // Constant vctrl: each MMD cycle is 16 divide-by-2 periods of 3.1 GHz / 2
        wait (edge_count == 1001);
        period = (edges_ns[1000] - edges_ns[0]) / 1000.0;
        check("mean MMD period (ns)", period, 32.0 / 3.1, 1e-9);
        check("one MMD period (ns)", edges_ns[501] - edges_ns[500], 32.0 / 3.1, 3e-6);
        check("oscillator frequency (Hz)", fout, 3.1e9, 1.0);

        // vctrl ramping at 1 mV/ns from now: phase(t) = (3.1e9 t + 0.5e15 t^2) / 2 from this edge
        wait (div_clk === 1'b0);
        @(posedge div_clk);
        t0_ns = $realtime;
        a = 0.5;
        b = 1e6;
        version = 2;
        #0.1;
        edges_ns.delete();
        edge_count = 0;
        wait (edge_count == 100);
        // 100 MMD cycles are 1600 divide-by-2 cycles, so 3200 = 3.1e9 t + 0.5e15 t^2
        root = (-3.1e9 + $sqrt(3.1e9 * 3.1e9 + 4.0 * 0.5e15 * 3200.0)) / (2.0 * 0.5e15);
        check("100th MMD edge on the ramp (ns)", edges_ns[99] - t0_ns, root * 1e9, 5e-6);
        check("late MMD edges", late, 0, 0);
        t0_ns = $realtime;
        b = 0.0;
        version = 3;
        edges_ns.delete();

        // Filter: a charge of 1 pC put on C1 at once lifts C1 by Q / C1, and all nodes end at
        // Q / (C1 + C2 + C3 + CVAR)
        total = c1 + c2 + c3 + cvar;
        correction = 1e-12;
        span = 0.0;
        corrections = 1;
        #0.001;
        check("C1 step (V)", filter_node(0), 1e-12 / c1, 1e-9);
        check("vctrl step (V)", filter_node(2), 0.0, 1e-9);
        #(40.0 * r2 * c2 * 1e9);
        current = 1e-15;
        #0.001;
        check("shared charge on vctrl (V)", filter_node(2), 1e-12 / total, 1e-9);
        check("shared charge on C2 (V)", filter_node(1), 1e-12 / total, 1e-9);

        // A constant current of 10 uA for 1 us adds 10 pC in all, spread over the same capacitance
        current = 10e-6;
        #1000;
        current = 0.0;
        #(40.0 * r2 * c2 * 1e9);
        current = 1e-15;
        #0.001;
        check("charge from a current (V)", filter_node(1), (1e-12 + 10e-12) / total, 1e-6);

        // 10 uA for 1.5 ns against 15 fC owed over 1.5 ns, both ending now
        for (int i = 0; i < 3; i++) owed_filter.node_v[i] = filter.node_v[i];
        owed_filter.state_ns = $realtime;
        current = 10e-6;
        #1.5;
        current = 0.0;
        owed = 15e-15;
        owed_span = 1.5e-9;
        owed_count = 1;
        #0.001;
        check("owed charge against a pulse, C1 (V)", owed_filter.node_v[0], filter.node_v[0], 1e-12);
        check("owed charge against a pulse, vctrl (V)", owed_filter.node_v[2], filter.node_v[2], 1e-12);

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
