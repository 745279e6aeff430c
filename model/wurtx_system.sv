// The real logic closed around real-number models of the analog blocks, with the loop's assertions.
`timescale 1ns / 1fs

module wurtx_system
    import wurtx_model_pkg::*;
#(
    parameter string PARAMS = ""   // model parameter file, overridden by the plusarg +params=FILE
) (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        psel, penable, pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    input  real         offset_ppm,
    input  logic        slip,
    output real         vctrl,
    output real         fout_hz,
    output logic        lock, lock_lost, search_fail, mon_flag,
    output logic [4:0]  band
);

    // PARAMETERS
    logic  ready = 1'b0;
    string params_path;

    initial begin
        params_path = PARAMS;
        void'($value$plusargs("params=%s", params_path));
        if (params_path == "") $fatal(1, "wurtx_system: no model parameter file (PARAMS or +params=FILE)");
        load(params_path);
        ready = 1'b1;
    end

    // LOGIC
    logic       div_clk, mon_clk;
    logic       bias_en, pfd_en, preset, mon_en;
    logic [1:0] preset_sel, trim;
    logic [4:0] ratio;

    wurtx_logic logic_core (
        .ref_clk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
        .div_clk, .mon_clk, .bias_en, .pfd_en, .preset, .preset_sel, .trim, .band, .mon_en,
        .ratio, .lock, .lock_lost, .search_fail, .mon_flag
    );

    // BIAS
    real vmid_v, vpreset_v;
    int  bias_errors;

    wurtx_bias bias_cell (
        .ready, .bias_en, .preset_sel, .vmid_v, .vpreset_v, .errors(bias_errors)
    );

    // PFD AND PUMP
    real pump_a, correction_c, correction_span_s, phase_error_s;
    int  corrections, pfd_cycles, pfd_errors;

    wurtx_pfd_pump pfd_pump (
        .ready, .ref_clk, .div_clk, .pfd_en, .bias_en, .trim,
        .current_a(pump_a), .correction_c, .correction_span_s, .corrections,
        .phase_error_s, .cycles(pfd_cycles), .errors(pfd_errors)
    );

    // LOOP FILTER
    real t0_ns, traj_a, traj_b, traj_c0, traj_c1, traj_c2, rate0, rate1, rate2;
    int  trajectory_version, filter_errors;

    wurtx_loop_filter loop_filter (
        .ready, .current_a(pump_a), .correction_c, .correction_span_s, .corrections,
        .preset_drive(preset === 1'b1 && bias_en === 1'b1), .vpreset_v, .vctrl_v(vctrl),
        .trajectory_t0_ns(t0_ns), .trajectory_a(traj_a), .trajectory_b(traj_b),
        .trajectory_c0(traj_c0), .trajectory_c1(traj_c1), .trajectory_c2(traj_c2),
        .trajectory_rate0(rate0), .trajectory_rate1(rate1), .trajectory_rate2(rate2),
        .trajectory_version, .errors(filter_errors)
    );

    // OSCILLATOR AND DIVIDE-BY-2
    int  mmd_cycles, mmd_answered, mmd_edges;
    int  monitor_cycles, monitor_answered, monitor_edges;
    real phase_cycles, phase_ns;
    int  late_edges, oscillator_warnings;

    wurtx_oscillator oscillator (
        .ready, .running(bias_en === 1'b1), .loop_closed(pfd_en === 1'b1), .band, .offset_ppm,
        .trajectory_t0_ns(t0_ns), .trajectory_a(traj_a), .trajectory_b(traj_b),
        .trajectory_c0(traj_c0), .trajectory_c1(traj_c1), .trajectory_c2(traj_c2),
        .trajectory_rate0(rate0), .trajectory_rate1(rate1), .trajectory_rate2(rate2),
        .trajectory_version,
        .mmd_cycles, .mmd_answered, .mmd_edges,
        .monitor_cycles, .monitor_answered, .monitor_edges,
        .fout_hz, .phase_cycles, .phase_ns, .late_edges, .warnings(oscillator_warnings)
    );

    // DIVIDERS
    int mmd_errors;

    wurtx_mmd mmd (
        .ready, .ratio, .slip, .edges(mmd_edges), .cycles(mmd_cycles), .answered(mmd_answered),
        .div_clk, .errors(mmd_errors)
    );

    wurtx_monitor_div monitor_div (
        .mon_en, .edges(monitor_edges), .cycles(monitor_cycles), .answered(monitor_answered), .mon_clk
    );

    // LOCK AGAINST FREQUENCY
    // Two microseconds after lock is declared, the oscillator's mean over each microsecond must sit
    // within 500 ppm of the target. The target is the Hann-weighted mean of the last 128 ratio words,
    // which takes the modulator's third-order shaped error down to about a part per million.
    localparam int WORDS = 128;
    localparam int SAMPLES = 100;
    localparam real LOCK_SETTLE_NS = 2000.0;
    localparam real LOCK_TOLERANCE = 500e-6;

    real word_history[0:WORDS-1];
    real sample_history[0:SAMPLES-1];
    real hann[0:WORDS-1];
    real hann_sum;
    int  history_count;
    real lock_since_ns;
    bit  lock_off;
    int  lock_errors;
    real lock_error_ppm;

    initial begin
        hann_sum = 0.0;
        for (int i = 0; i < WORDS; i++) begin
            hann[i] = 0.5 - 0.5 * $cos(2.0 * 3.14159265358979 * (i + 0.5) / WORDS);
            hann_sum += hann[i];
        end
        history_count = 0;
        lock_errors = 0;
        lock_off = 0;
        lock_error_ppm = 0.0;
    end

    always @(posedge lock) lock_since_ns = $realtime;

    real lock_target, lock_mean;

    always @(posedge ref_clk) if (ready) begin
        word_history[history_count % WORDS] = (^ratio === 1'bx) ? 0.0 : real'(ratio);
        sample_history[history_count % SAMPLES] = fout_hz;
        history_count++;
        if (lock === 1'b1 && $realtime - lock_since_ns >= LOCK_SETTLE_NS && history_count % SAMPLES == 0) begin
            lock_target = 0.0;
            for (int i = 0; i < WORDS; i++) lock_target += hann[i] * word_history[(history_count + i) % WORDS];
            lock_target = 2.0 * fref * lock_target / hann_sum;
            lock_mean = 0.0;
            for (int i = 0; i < SAMPLES; i++) lock_mean += sample_history[i];
            lock_mean /= SAMPLES;
            lock_error_ppm = (lock_mean / lock_target - 1.0) * 1e6;
            if (lock_error_ppm > LOCK_TOLERANCE * 1e6 || lock_error_ppm < -LOCK_TOLERANCE * 1e6) begin
                if (!lock_off) begin
                    lock_errors++;
                    $error("lock claimed at %.3f ns with the oscillator %.0f ppm off its target",
                           $realtime, lock_error_ppm);
                end
                lock_off = 1;
            end else begin
                lock_off = 0;
            end
        end
    end

    // ASSERTION COUNT
    int assertion_errors;
    assign assertion_errors = bias_errors + pfd_errors + filter_errors + mmd_errors + lock_errors;

endmodule
