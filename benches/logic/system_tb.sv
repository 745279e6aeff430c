// Closed-loop checks of the logic around the real-number model of the analog blocks.
`timescale 1ns / 1fs

module system_tb;
    import wurtx_model_pkg::*;

    localparam logic [5:0] CONTROL = 6'h00;
    localparam logic [5:0] INTEGER = 6'h04;
    localparam logic [5:0] FRACTION = 6'h08;
    localparam logic [5:0] STATUS = 6'h18;
    localparam logic [5:0] COUNT = 6'h1c;

    localparam logic [31:0] RUN = 32'h5;           // enable, dither
    localparam logic [31:0] RESTART = 32'h7;
    localparam logic [31:0] HOLD = 32'h15;

    localparam real LOCK_LIMIT_US = 30.0;
    localparam real FAIL_LIMIT_US = 40.0;
    localparam real NO_LOCK_LIMIT_US = 100.0;
    localparam real FLAG_PHASE_LIMIT_NS = 1.5;
    localparam real HOLD_SETTLE_US = 10.0;
    localparam real SETTLE_US = 3.0;
    localparam real AVERAGE_US = 1.0;
    localparam real FREQUENCY_LIMIT_PPM = 100.0;
    localparam int MONITOR_CYCLES = 16384;

    logic ref_clk = 1'b0;
    logic rst_n;
    logic psel = 1'b0;
    logic penable = 1'b0;
    logic pwrite = 1'b0;
    logic [5:0] paddr = '0;
    logic [31:0] pwdata = '0;
    logic [31:0] prdata;
    real offset_ppm = 0.0;
    logic slip = 1'b0;
    real vctrl, fout_hz;
    logic lock, lock_lost, search_fail, mon_flag;
    logic [4:0] band;

    always #5 ref_clk = ~ref_clk;

    wurtx_system dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .offset_ppm(offset_ppm),
        .slip(slip),
        .vctrl(vctrl),
        .fout_hz(fout_hz),
        .lock(lock),
        .lock_lost(lock_lost),
        .search_fail(search_fail),
        .mon_flag(mon_flag),
        .band(band)
    );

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

    task automatic read_register(input logic [5:0] address, output logic [31:0] data);
        @(posedge ref_clk);
        psel <= 1'b1;
        paddr <= address;
        @(posedge ref_clk);
        penable <= 1'b1;
        @(posedge ref_clk);
        data = prdata;
        psel <= 1'b0;
        penable <= 1'b0;
    endtask

    task automatic wait_us(input real us);
        #(us * 1000.0);
    endtask

    // RESULTS
    int failures = 0;

    task automatic report(input string name, input bit passed, input string detail);
        if (!passed) failures++;
        $display("check %s %s %s", name, passed ? "pass" : "FAIL", detail);
    endtask

    // Waits for lock or a failed search, at most limit_us; returns the time taken.
    task automatic wait_outcome(input real limit_us, output real took_us);
        real start_ns;
        start_ns = $realtime;
        while (lock !== 1'b1 && search_fail !== 1'b1 && $realtime - start_ns < limit_us * 1000.0)
            @(posedge ref_clk);
        took_us = ($realtime - start_ns) / 1000.0;
    endtask

    // Mean and extremes of vctrl and the frequency error over a span.
    task automatic average(input real target_hz, input real span_us, output real vctrl_mean,
                           output real vctrl_low, output real vctrl_high, output real error_ppm);
        real frequency_sum;
        int samples;
        vctrl_mean = 0.0;
        vctrl_low = 1.0e9;
        vctrl_high = -1.0e9;
        frequency_sum = 0.0;
        samples = 0;
        repeat ($rtoi(span_us * 100.0)) begin
            @(posedge ref_clk);
            vctrl_mean += vctrl;
            if (vctrl < vctrl_low) vctrl_low = vctrl;
            if (vctrl > vctrl_high) vctrl_high = vctrl;
            frequency_sum += fout_hz;
            samples++;
        end
        vctrl_mean /= samples;
        error_ppm = (frequency_sum / samples / target_hz - 1.0) * 1e6;
    endtask

    task automatic program_target(input int int_part, input int frac);
        write_register(INTEGER, 32'(int_part));
        write_register(FRACTION, 32'(frac));
        write_register(CONTROL, RESTART);
        repeat (4) @(posedge ref_clk);
    endtask

    // STATE AT THE LOCK FLAG
    // The last microsecond of output frequency and the last window of PFD phase errors, so that a
    // lock case can show that the flag came after the loop had settled.
    localparam int HISTORY = 100;
    localparam int PHASE_HISTORY = 32;
    real frequency_history[HISTORY];
    real phase_history[PHASE_HISTORY];
    int history_count = 0;
    int phase_count = 0;

    always @(posedge ref_clk) begin
        frequency_history[history_count % HISTORY] = fout_hz;
        history_count++;
    end

    always @(dut.pfd_cycles) begin
        phase_history[phase_count % PHASE_HISTORY] = dut.phase_error_s * 1e9;
        phase_count++;
    end

    task automatic state_at_flag(input real target_hz, output real error_ppm, output real phase_ns);
        real sum;
        sum = 0.0;
        for (int i = 0; i < HISTORY; i++) sum += frequency_history[i];
        error_ppm = (sum / HISTORY / target_hz - 1.0) * 1e6;
        phase_ns = 0.0;
        for (int i = 0; i < PHASE_HISTORY; i++)
            if (phase_history[i] > phase_ns || -phase_history[i] > phase_ns)
                phase_ns = phase_history[i] > 0 ? phase_history[i] : -phase_history[i];
    endtask

    // A LOOP THAT DOES NOT PULL
    // With the pump at zero (+pump_scale=0), the oscillator is moved at every closure to a chosen
    // error from the target, as if the search had left it there, and back when the loop opens.
    real drift_ppm = 0.0;
    bit drift_on = 1'b0;

    always @(posedge dut.pfd_en) if (drift_on) begin
        real target_now_hz;
        target_now_hz = 2.0 * fref * (dut.logic_core.int_part + dut.logic_core.frac / 1048576.0);
        offset_ppm = ((target_now_hz * (1.0 + drift_ppm * 1e-6)) / (fout_hz / (1.0 + offset_ppm * 1e-6)) - 1.0) * 1e6;
    end

    always @(negedge dut.pfd_en) if (drift_on) offset_ppm = 0.0;

    // TARGET CASES
    // Each line: name, integer part, fraction, the outcome expected and a number. A lock case gives
    // -1, a fail case the band where the search must park, and a nolock case the error in ppm that
    // the oscillator is given at closure with the pump at zero.
    real worst_lock_us = 0.0;
    int unreachable_cases = 0;
    int unreachable_reported = 0;

    task automatic target_case(input string name, input int int_part, input int frac, input string expect_outcome,
                               input int expect_band);
        real target_hz, took_us, vctrl_mean, vctrl_low, vctrl_high, error_ppm;
        string detail;
        bit passed;
        real flag_error_ppm, flag_phase_ns;
        target_hz = 2.0 * fref * (int_part + frac / 1048576.0);
        if (expect_outcome == "nolock") begin
            drift_ppm = expect_band;
            drift_on = 1'b1;
        end
        program_target(int_part, frac);
        wait_outcome(expect_outcome == "lock" ? 60.0 : expect_outcome == "fail" ? FAIL_LIMIT_US + 10.0 : NO_LOCK_LIMIT_US,
                     took_us);

        if (expect_outcome == "lock") begin
            if (lock !== 1'b1) begin
                report(name, 1'b0, $sformatf("target %.6f GHz: no lock after %.1f us (search_fail %b, band %0d)",
                                             target_hz / 1e9, took_us, search_fail, band));
                return;
            end
            if (took_us > worst_lock_us) worst_lock_us = took_us;
            state_at_flag(target_hz, flag_error_ppm, flag_phase_ns);
            wait_us(SETTLE_US);
            average(target_hz, AVERAGE_US, vctrl_mean, vctrl_low, vctrl_high, error_ppm);
            passed = vctrl_low >= vmid - window && vctrl_high <= vmid + window
                     && error_ppm < FREQUENCY_LIMIT_PPM && error_ppm > -FREQUENCY_LIMIT_PPM
                     && flag_error_ppm < FREQUENCY_LIMIT_PPM && flag_error_ppm > -FREQUENCY_LIMIT_PPM
                     && flag_phase_ns <= FLAG_PHASE_LIMIT_NS
                     && lock === 1'b1 && took_us <= LOCK_LIMIT_US;
            detail = $sformatf("target %.6f GHz: lock in %.2f us at %.2f ppm and phase within %.3f ns, band %0d, vctrl %.4f V (%.4f V from vmid, %.4f to %.4f), error %.2f ppm",
                               target_hz / 1e9, took_us, flag_error_ppm, flag_phase_ns, band, vctrl_mean, vctrl_mean - vmid,
                               vctrl_low, vctrl_high, error_ppm);
            report(name, passed, detail);
        end else if (expect_outcome == "nolock") begin
            drift_on = 1'b0;
            offset_ppm = 0.0;
            report(name, lock !== 1'b1 && search_fail === 1'b1,
                   $sformatf("target %.6f GHz, pump at zero, %+.0f ppm at closure: lock %b, search_fail %b after %.2f us, band %0d",
                             target_hz / 1e9, drift_ppm, lock, search_fail, took_us, band));
        end else begin
            unreachable_cases++;
            passed = search_fail === 1'b1 && lock !== 1'b1 && band == expect_band && took_us <= FAIL_LIMIT_US;
            if (passed) unreachable_reported++;
            report(name, passed, $sformatf("target %.6f GHz: search_fail %b after %.2f us, band %0d (expected %0d)",
                                           target_hz / 1e9, search_fail, took_us, band, expect_band));
        end
    endtask

    // LOCKED LOOP: LOCK HELD, MONITOR QUIET, SLIP, MONITOR AT +/-400 PPM
    // A closed loop takes out any offset of the oscillator, so the offset cases open the loop with
    // vctrl held at its locked value.
    task automatic monitor_window(input string name, input real ppm, input bit opened);
        logic [31:0] count;
        int flags, dropped;
        // Just after a relock C2 still lags vctrl, and an opened loop lets vctrl move to the C2
        // voltage, a few hundred ppm away. The self-test waits five times R2 C2 (2 us) first.
        if (opened) begin
            wait_us(HOLD_SETTLE_US);
            offset_ppm = ppm;
            write_register(CONTROL, HOLD);
        end
        flags = 0;
        dropped = 0;
        for (int cycle = 0; cycle < MONITOR_CYCLES + 64; cycle++) begin
            @(posedge ref_clk);
            if (mon_flag === 1'b1) flags++;
            if (!opened && (lock !== 1'b1 || lock_lost !== 1'b0)) dropped++;
            if (!opened && cycle == 100 * 32)
                report("lock_held_100_windows", dropped == 0,
                       $sformatf("fraction 0.625 with dither: lock missing or lock_lost set on %0d of 3200 cycles", dropped));
        end
        read_register(COUNT, count);
        report(name, opened ? mon_flag === 1'b1 : (flags == 0 && dropped == 0),
               $sformatf("offset %.0f ppm, loop %s: mon_flag %b, %0d flagged cycles, last count %0d (512 N = 16000)",
                         ppm, opened ? "held" : "closed", mon_flag, flags, count));
    endtask

    // A fraction written halfway through a locked window moves N by 0.05. That window is discarded
    // at once and the next whole one is judged against the new target, so a locked loop must stay
    // quiet throughout. Judged against the new target, the window cut by the write would read 400
    // to 1200 ppm off.
    localparam int WRITTEN_FRACTION = 681574;

    task automatic fraction_write();
        logic [31:0] count;
        int flags, dropped;
        real expected;
        while (!(dut.logic_core.monitor.phase == dut.logic_core.monitor.GATE && dut.logic_core.monitor.for_monitor
                 && dut.logic_core.monitor.gate_timer < MONITOR_CYCLES * 3 / 4
                 && dut.logic_core.monitor.gate_timer > MONITOR_CYCLES / 4))
            @(posedge ref_clk);
        write_register(FRACTION, 32'(WRITTEN_FRACTION));
        flags = 0;
        dropped = 0;
        repeat (MONITOR_CYCLES + 300) begin
            @(posedge ref_clk);
            if (mon_flag === 1'b1) flags++;
            if (lock !== 1'b1 || lock_lost !== 1'b0) dropped++;
        end
        read_register(COUNT, count);
        expected = 1024.0 * (15 + WRITTEN_FRACTION / 1048576.0);
        report("monitor_fraction_write", flags == 0 && dropped == 0 && count >= expected - 1.0 && count <= expected + 1.0,
               $sformatf("fraction 0.625 to 0.65 inside a locked window: %0d flagged cycles, lock missing or lock_lost set on %0d cycles, next count %0d (512 N = %.1f)",
                         flags, dropped, count, expected));
        write_register(FRACTION, 32'd655360);
        repeat (400) @(posedge ref_clk);
    endtask

    task automatic close_again();
        real took_us;
        offset_ppm = 0.0;
        write_register(CONTROL, RUN);
        wait_outcome(LOCK_LIMIT_US, took_us);
        report("relock_after_hold", lock === 1'b1, $sformatf("lock %b %.2f us after the loop closed again", lock, took_us));
    endtask

    int errors_before_slip;
    int slip_errors = 0;

    task automatic locked_cases();
        real took_us;
        program_target(15, 655360);
        wait_outcome(60.0, took_us);
        if (lock !== 1'b1) begin
            report("lock_at_3.125GHz", 1'b0, "no lock at 3.125 GHz");
            return;
        end
        monitor_window("monitor_locked_quiet", 0.0, 1'b0);
        fraction_write();

        // The swallowed div edge leaves the PFD with two reference edges in a row, which the PFD
        // model reports as a lost edge. That one report is expected and is not counted.
        errors_before_slip = dut.pfd_errors;
        @(posedge ref_clk) slip <= 1'b1;
        repeat (2) @(posedge ref_clk);
        slip <= 1'b0;
        repeat (2 * 32 + 4) @(posedge ref_clk);
        slip_errors = dut.pfd_errors - errors_before_slip;
        if (slip_errors > 1) slip_errors = 1;
        report("slip_caught", lock_lost === 1'b1, $sformatf("lock_lost %b two windows after one swallowed div edge", lock_lost));
        wait_outcome(60.0, took_us);
        report("relock_after_slip", lock === 1'b1 && lock_lost === 1'b1,
               $sformatf("lock %b after %.2f us, lock_lost %b still set", lock, took_us, lock_lost));
        write_register(STATUS, 32'h2);
        repeat (4) @(posedge ref_clk);
        report("lock_lost_cleared", lock_lost === 1'b0, "by a STATUS write of bit 1");

        monitor_window("monitor_plus_400ppm", 400.0, 1'b1);
        close_again();
        monitor_window("monitor_minus_400ppm", -400.0, 1'b1);
        close_again();
    endtask

    // MAIN
    string cases_path;
    int cases_file;

    // Power-on reset from an unknown level, so that the asynchronous reset sees its edge.
    initial rst_n = 1'b0;

    initial begin
        string name, outcome;
        int int_part, frac, expect_band, fields;

        repeat (3) @(posedge ref_clk);
        #3.3 rst_n = 1'b1;
        wait (dut.ready);

        if ($value$plusargs("cases=%s", cases_path)) begin
            cases_file = $fopen(cases_path, "r");
            if (cases_file == 0) $fatal(1, "system_tb: cannot open %s", cases_path);
            while (!$feof(cases_file)) begin
                fields = $fscanf(cases_file, "%s %d %d %s %d\n", name, int_part, frac, outcome, expect_band);
                if (fields <= 0) break;
                if (fields != 5 || !(outcome == "lock" || outcome == "fail" || outcome == "nolock"))
                    $fatal(1, "system_tb: %s: bad line for '%s'", cases_path, name);
                target_case(name, int_part, frac, outcome, expect_band);
            end
            $fclose(cases_file);
        end
        if ($test$plusargs("locked")) locked_cases();

        $display("worst_lock_us = %.3f", worst_lock_us);
        $display("unreachable_cases = %0d", unreachable_cases);
        $display("unreachable_reported = %0d", unreachable_reported);
        $display("slip_pfd_reports = %0d", slip_errors);
        $display("assertion_errors = %0d", dut.assertion_errors - slip_errors);
        $display("oscillator_warnings = %0d", dut.oscillator_warnings);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
