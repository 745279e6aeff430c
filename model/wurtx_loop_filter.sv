// Third-order passive loop filter, advanced exactly between events in its eigenmodes.
`timescale 1ns / 1fs

module wurtx_loop_filter
    import wurtx_model_pkg::*;
(
    input  logic ready,
    input  real  current_a,
    input  real  correction_c,
    input  real  correction_span_s,
    input  int   corrections,
    input  logic preset_drive,       // replica amplifier on the pump output
    input  real  vpreset_v,
    output real  vctrl_v,
    output real  trajectory_t0_ns,   // vctrl(t) = a + b tau + sum of c_k exp(rate_k tau), tau = t - t0
    output real  trajectory_a,
    output real  trajectory_b,
    output real  trajectory_c0, trajectory_c1, trajectory_c2,
    output real  trajectory_rate0, trajectory_rate1, trajectory_rate2,
    output int   trajectory_version,
    output int   errors
);

    // The amplifier reaches the pump output through its output switches, under 1 kohm.
    localparam real R_PRESET = 1.0e3;
    localparam real REFRESH_NS = 10.0;
    localparam real RAIL_MARGIN = 1e-3;

    // NETWORK
    // Nodes: 0 pump output (C1), 1 the R2 and C2 midpoint, 2 vctrl (C3 and CVAR).
    // C dx/dt = -G x + s, with s = (I + vpreset / R_PRESET in preset) on node 0.
    real capacitance[0:2];
    real root_c[0:2];
    real decay[0:1][0:2];         // eigenvalues of C^-1/2 G C^-1/2, per mode (0 pumping, 1 preset)
    real basis[0:1][0:2][0:2];    // their orthonormal eigenvectors, by column

    // STATE
    real node_v[0:2];
    real state_ns;
    int  mode;
    real source_a;
    real preset_v;
    real next_z[0:2];
    int  corrections_seen;
    bit  outside;
    bit  started;

    // EIGENMODES
    // Cyclic Jacobi rotations on the symmetric form. G is a resistor network, so every decay rate
    // is real and non-negative, and pumping mode has one zero rate (the total charge).
    task automatic eigenmodes(input int which, input real shunt);
        real m[0:2][0:2];
        real v[0:2][0:2];
        real g[0:2][0:2];
        real off, theta, t, c, s, mpp, mqq, mpq, largest, mrp, mrq, vrp, vrq;
        int p, q;

        g[0][0] = 1.0 / r2 + 1.0 / r3 + shunt;  g[0][1] = -1.0 / r2;  g[0][2] = -1.0 / r3;
        g[1][0] = -1.0 / r2;  g[1][1] = 1.0 / r2;  g[1][2] = 0.0;
        g[2][0] = -1.0 / r3;  g[2][1] = 0.0;  g[2][2] = 1.0 / r3;
        for (int i = 0; i < 3; i++)
            for (int j = 0; j < 3; j++) begin
                m[i][j] = g[i][j] / (root_c[i] * root_c[j]);
                v[i][j] = (i == j) ? 1.0 : 0.0;
            end

        for (int sweep = 0; sweep < 50; sweep++) begin
            off = m[0][1] * m[0][1] + m[0][2] * m[0][2] + m[1][2] * m[1][2];
            if (off < 1e-30 * (m[0][0] * m[0][0] + m[1][1] * m[1][1] + m[2][2] * m[2][2])) break;
            for (int pair = 0; pair < 3; pair++) begin
                p = (pair == 2) ? 1 : 0;
                q = (pair == 0) ? 1 : 2;
                if (m[p][q] == 0.0) continue;
                theta = (m[q][q] - m[p][p]) / (2.0 * m[p][q]);
                t = ((theta >= 0) ? 1.0 : -1.0) / ((theta >= 0 ? theta : -theta) + $sqrt(theta * theta + 1.0));
                c = 1.0 / $sqrt(t * t + 1.0);
                s = t * c;
                mpp = m[p][p];
                mqq = m[q][q];
                mpq = m[p][q];
                m[p][p] = mpp - t * mpq;
                m[q][q] = mqq + t * mpq;
                m[p][q] = 0.0;
                m[q][p] = 0.0;
                for (int r = 0; r < 3; r++) begin
                    if (r != p && r != q) begin
                        mrp = m[r][p];
                        mrq = m[r][q];
                        m[r][p] = c * mrp - s * mrq;
                        m[p][r] = m[r][p];
                        m[r][q] = s * mrp + c * mrq;
                        m[q][r] = m[r][q];
                    end
                    vrp = v[r][p];
                    vrq = v[r][q];
                    v[r][p] = c * vrp - s * vrq;
                    v[r][q] = s * vrp + c * vrq;
                end
            end
        end

        largest = 0.0;
        for (int k = 0; k < 3; k++) if (m[k][k] > largest) largest = m[k][k];
        for (int k = 0; k < 3; k++) begin
            decay[which][k] = (m[k][k] < 1e-9 * largest) ? 0.0 : m[k][k];
            for (int i = 0; i < 3; i++) basis[which][i][k] = v[i][k];
        end
    endtask

    // MODAL COORDINATES
    // z = Q^T C^1/2 x, and each z_k obeys dz/dt = -decay_k z + drive_k.
    function automatic real modal(input int k);
        real sum;
        sum = 0.0;
        for (int i = 0; i < 3; i++) sum += basis[mode][i][k] * root_c[i] * node_v[i];
        return sum;
    endfunction

    function automatic real drive(input int k, input real current);
        return basis[mode][0][k] * current / root_c[0];
    endfunction

    function automatic real source_now();
        return source_a + (mode == 1 ? preset_v / R_PRESET : 0.0);
    endfunction

    // Exact response to a constant source over tau seconds.
    function automatic real evolve(input int k, input real z0, input real tau, input real source);
        real w;
        w = drive(k, source);
        if (decay[mode][k] == 0.0) return z0 + w * tau;
        return z0 * $exp(-decay[mode][k] * tau) + w * grow(-decay[mode][k], tau);
    endfunction

    task automatic set_modal();
        for (int i = 0; i < 3; i++) begin
            node_v[i] = 0.0;
            for (int k = 0; k < 3; k++) node_v[i] += basis[mode][i][k] * next_z[k] / root_c[i];
        end
    endtask

    task automatic advance(input real now_ns);
        real tau;
        tau = (now_ns - state_ns) * 1e-9;
        if (tau > 0) begin
            for (int k = 0; k < 3; k++) next_z[k] = evolve(k, modal(k), tau, source_now());
            set_modal();
        end
        state_ns = now_ns;
    endtask

    // Charge owed for a pulse that has just ended, as an even current over its span.
    task automatic add_correction(input real charge, input real span);
        for (int k = 0; k < 3; k++) begin
            next_z[k] = modal(k);
            if (span > 0)
                next_z[k] += drive(k, charge / span) * grow(-decay[mode][k], span);
            else
                next_z[k] += drive(k, charge);
        end
        set_modal();
    endtask

    // TRAJECTORY FOR THE OSCILLATOR
    // The version moves in the NBA region, after every coefficient has reached the oscillator.
    task automatic publish();
        real z, w, settled, weight;
        real c[0:2];
        trajectory_a = 0.0;
        trajectory_b = 0.0;
        for (int k = 0; k < 3; k++) begin
            weight = basis[mode][2][k] / root_c[2];
            z = modal(k);
            w = drive(k, source_now());
            if (decay[mode][k] == 0.0) begin
                trajectory_a += weight * z;
                trajectory_b += weight * w;
                c[k] = 0.0;
            end else begin
                settled = w / decay[mode][k];
                trajectory_a += weight * settled;
                c[k] = weight * (z - settled);
            end
        end
        trajectory_c0 = c[0];
        trajectory_c1 = c[1];
        trajectory_c2 = c[2];
        trajectory_rate0 = -decay[mode][0];
        trajectory_rate1 = -decay[mode][1];
        trajectory_rate2 = -decay[mode][2];
        trajectory_t0_ns = state_ns;
        vctrl_v = node_v[2];
        trajectory_version <= trajectory_version + 1;
    endtask

    // START-UP
    // The filter starts discharged, as at power-up, unless +vctrl_start=V gives every node a voltage.
    real start_v;

    initial begin
        trajectory_version = 0;
        started = 0;
        errors = 0;
        outside = 0;
        wait (ready);
        capacitance[0] = c1;
        capacitance[1] = c2;
        capacitance[2] = c3 + cvar;
        start_v = 0.0;
        void'($value$plusargs("vctrl_start=%f", start_v));
        for (int i = 0; i < 3; i++) begin
            root_c[i] = $sqrt(capacitance[i]);
            node_v[i] = start_v;
        end
        mode = 0;
        eigenmodes(0, 0.0);
        eigenmodes(1, 1.0 / R_PRESET);
        state_ns = $realtime;
        source_a = 0.0;
        preset_v = 0.0;
        corrections_seen = corrections;
        publish();
        started = 1;
    end

    // EVENTS
    always @(current_a or corrections or preset_drive or vpreset_v) if (started) begin
        advance($realtime);
        if (corrections != corrections_seen) begin
            corrections_seen = corrections;
            add_correction(correction_c, correction_span_s);
        end
        source_a = current_a;
        preset_v = vpreset_v;
        mode = preset_drive ? 1 : 0;
        publish();
    end

    // VCTRL OUTPUT AND RAILS
    real refresh_tau;

    always begin
        #(REFRESH_NS);
        if (started) begin
            refresh_tau = ($realtime - trajectory_t0_ns) * 1e-9;
            vctrl_v = trajectory_a + trajectory_b * refresh_tau + trajectory_c0 * $exp(trajectory_rate0 * refresh_tau)
                      + trajectory_c1 * $exp(trajectory_rate1 * refresh_tau)
                      + trajectory_c2 * $exp(trajectory_rate2 * refresh_tau);
            if (vctrl_v < -RAIL_MARGIN || vctrl_v > vdd + RAIL_MARGIN) begin
                if (!outside) begin
                    errors++;
                    $error("loop filter: vctrl %.4f V at %.3f ns is outside the rails 0 to %.2f V",
                           vctrl_v, $realtime, vdd);
                end
                outside = 1;
            end else begin
                outside = 0;
            end
        end
    end

endmodule
