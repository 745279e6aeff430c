// Scenario bench for the closed model: lock time, monitor, fractional spur and phase step.
`timescale 1ns / 1fs

module wurtx_model_tb;

    localparam logic [5:0] CONTROL = 6'h00;
    localparam logic [5:0] INTEGER = 6'h04;
    localparam logic [5:0] FRACTION = 6'h08;
    localparam logic [5:0] BAND = 6'h0c;

    localparam logic [31:0] RUN = 32'h5;             // enable, dither
    localparam logic [31:0] RUN_OVERRIDE = 32'hd;    // enable, dither, band override
    localparam logic [31:0] HOLD = 32'h15;           // enable, dither, hold

    localparam real PERIOD_NS = 10.0;
    localparam int MONITOR_CYCLES = 16384;
    localparam int MONITOR_LATENCY = 300;            // window end to flag, with margin

    // SETTINGS
    string scenario = "lock";
    string out_path = "";
    int    int_part = 15;
    int    frac = 655360;
    int    band_code = -1;
    real   lock_limit_us = 60.0;
    real   record_us = 80.0;
    real   settle_us = 10.0;
    real   step_ps = 100.0;
    int    quiet_windows = 2;

    // DEVICE
    logic        ref_clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
    logic [5:0]  paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    real         offset_ppm = 0.0;
    logic        slip = 1'b0;
    real         vctrl, fout_hz;
    logic        lock, lock_lost, search_fail, mon_flag;
    logic [4:0]  band;

    wurtx_system dut (.*);

    // REFERENCE
    // Edge times are kept in real numbers, and a phase step moves every later edge earlier.
    real next_edge_ns = PERIOD_NS / 2.0;

    always begin
        #(next_edge_ns - $realtime);
        ref_clk = 1'b1;
        next_edge_ns += PERIOD_NS;
        #(PERIOD_NS / 2.0);
        ref_clk = 1'b0;
    end

    // REGISTER PORT
    task automatic write_register(input logic [5:0] address, input logic [31:0] data);
        @(posedge ref_clk);
        psel <= 1'b1;
        pwrite <= 1'b1;
        paddr <= address;
        pwdata <= data;
        @(posedge ref_clk);
        penable <= 1'b1;
        @(posedge ref_clk);
        psel <= 1'b0;
        penable <= 1'b0;
        pwrite <= 1'b0;
    endtask

    // OSCILLATOR PHASE
    // Divide-by-2 cycles now, carried from the oscillator's last update at its present frequency.
    function automatic real phase_now();
        return dut.phase_cycles + ($realtime - dut.phase_ns) * 1e-9 * dut.fout_hz / 2.0;
    endfunction

    real target_hz;

    // Mean output frequency over each reference cycle, written against the time of the cycle's middle.
    task automatic record(input real span_us, input real origin_ns, input bit as_error);
        int fd;
        real last_phase, last_ns, phase, frequency;
        fd = $fopen(out_path, "w");
        if (fd == 0) $fatal(1, "cannot write %s", out_path);
        if (as_error) $fdisplay(fd, "time_s,freq_error_ppm");
        else $fdisplay(fd, "time_s,freq_hz");
        @(posedge ref_clk);
        last_phase = phase_now();
        last_ns = $realtime;
        while ($realtime < origin_ns + span_us * 1e3) begin
            @(posedge ref_clk);
            phase = phase_now();
            frequency = 2.0 * (phase - last_phase) / (($realtime - last_ns) * 1e-9);
            if (as_error)
                $fdisplay(fd, "%.6e,%.6f", ((last_ns + $realtime) / 2.0 - origin_ns) * 1e-9,
                          (frequency / target_hz - 1.0) * 1e6);
            else
                $fdisplay(fd, "%.6e,%.6f", ((last_ns + $realtime) / 2.0 - origin_ns) * 1e-9, frequency);
            last_phase = phase;
            last_ns = $realtime;
        end
        $fclose(fd);
    endtask

    task automatic wait_lock(input real since_ns);
        fork
            wait (lock === 1'b1);
            #(lock_limit_us * 1e3);
        join_any
        disable fork;
        if (lock !== 1'b1) begin
            $display("failure no lock within %.1f us", lock_limit_us);
            $finish;
        end
    endtask

    task automatic finish();
        $display("result assertion_errors %0d", dut.assertion_errors);
        $display("result late_edges %0d", dut.late_edges);
        $display("result extrapolation_warnings %0d", dut.oscillator_warnings);
        $finish;
    endtask

    // SCENARIOS
    real release_ns, lock_ns;
    int  missed, false_flags;

    initial begin
        void'($value$plusargs("scenario=%s", scenario));
        void'($value$plusargs("out=%s", out_path));
        void'($value$plusargs("int=%d", int_part));
        void'($value$plusargs("frac=%d", frac));
        void'($value$plusargs("band=%d", band_code));
        void'($value$plusargs("lock_limit_us=%f", lock_limit_us));
        void'($value$plusargs("record_us=%f", record_us));
        void'($value$plusargs("settle_us=%f", settle_us));
        void'($value$plusargs("step_ps=%f", step_ps));
        void'($value$plusargs("quiet_windows=%d", quiet_windows));
        target_hz = 2.0 * 100e6 * (int_part + frac / 1048576.0);

        // Reset and target
        rst_n = 1'bx;
        #0.5 rst_n = 1'b0;
        #100 rst_n = 1'b1;
        release_ns = $realtime;
        write_register(INTEGER, int_part);
        write_register(FRACTION, frac);
        if (band_code >= 0) begin
            write_register(BAND, band_code);
            write_register(CONTROL, RUN_OVERRIDE);
        end
        wait_lock(release_ns);
        lock_ns = $realtime;
        $display("result lock_time_us %.4f", (lock_ns - release_ns) * 1e-3);
        $display("result band %0d", band);

        if (scenario == "lock") begin
            #(settle_us * 1e3);
            $display("result vctrl_v %.5f", vctrl);
            finish();

        end else if (scenario == "monitor") begin
            // Quiet windows of the locked loop, from the first one that starts at lock
            false_flags = 0;
            repeat (MONITOR_LATENCY) @(posedge ref_clk);
            for (int window = 0; window < quiet_windows; window++) begin
                repeat (MONITOR_CYCLES) @(posedge ref_clk);
                if (mon_flag === 1'b1) false_flags++;
            end

            // Loop opened with vctrl held, then the oscillator moved by the offset for one window
            missed = 0;
            for (int sign = 1; sign >= -1; sign -= 2) begin
                write_register(CONTROL, HOLD);
                offset_ppm = 400.0 * sign;
                repeat (MONITOR_CYCLES + MONITOR_LATENCY) @(posedge ref_clk);
                $display("result flag_at_%0s400ppm %0d", sign > 0 ? "plus" : "minus", mon_flag);
                if (mon_flag !== 1'b1) missed++;
                offset_ppm = 0.0;
                write_register(CONTROL, RUN);
                wait_lock($realtime);
                repeat (MONITOR_LATENCY) @(posedge ref_clk);
            end
            $display("result monitor_missed %0d", missed);
            $display("result monitor_false_flags %0d", false_flags);
            finish();

        end else if (scenario == "spur") begin
            #(settle_us * 1e3);
            record(record_us, $realtime, 1'b0);
            finish();

        end else if (scenario == "step") begin
            #(settle_us * 1e3);
            @(posedge ref_clk);
            next_edge_ns -= step_ps * 1e-3;
            record(record_us, next_edge_ns, 1'b1);
            finish();

        end else begin
            $display("failure unknown scenario '%s'", scenario);
            $finish;
        end
    end

endmodule
