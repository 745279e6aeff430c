// Self-checking testbench for the band search on a linear band stand-in.
`timescale 1ns / 1ps

module band_search_tb;

    // BAND STAND-INS
    // Band 0 runs at 3.375 GHz with vctrl at vmid. In the even set each code is 15.6 MHz lower and
    // a band reaches 14 MHz either way at the window ends. The low-gain set pairs the lowest
    // measured Kvco, 58 MHz/V over 0.2 V, with steps from 18.2 MHz at the top to 11.4 MHz at the
    // bottom, the widest spread in the corners' tuning tables.
    localparam real TOP_HZ = 3.375e9;
    localparam real STEP_HZ = 15.6e6;
    localparam real REACH_HZ = 14.0e6;
    localparam real LOW_REACH_HZ = 11.6e6;
    localparam real TOP_STEP_HZ = 18.2e6;
    localparam real BOTTOM_STEP_HZ = 11.4e6;
    localparam real END_CLEARANCE_HZ = 6.25e6;  // two counts of the 512-cycle end count
    localparam real FREF_HZ = 100.0e6;
    localparam real RESIDUAL_HZ = 11.0e6;       // 4.25 counts plus one count, of 2.08 MHz each

    logic clk = 1'b0;
    logic mon_clk = 1'b0;
    logic rst_n = 1'b0;
    logic run = 1'b0;
    logic [24:0] target = '0;

    logic measure_start, measure_ready, measure_done;
    logic [1:0] measure_window;
    logic [15:0] edge_count;
    logic [4:0] band;
    logic [1:0] preset_sel;
    logic done, fail;
    logic flag;
    logic [15:0] monitor_count;

    always #5 clk = ~clk;

    band_search dut (
        .clk(clk),
        .rst_n(rst_n),
        .run(run),
        .target(target),
        .measure_ready(measure_ready),
        .measure_done(measure_done),
        .edge_count(edge_count),
        .measure_start(measure_start),
        .measure_window(measure_window),
        .band(band),
        .preset_sel(preset_sel),
        .done(done),
        .fail(fail)
    );

    freq_monitor counter (
        .clk(clk),
        .rst_n(rst_n),
        .mon_clk(mon_clk),
        .mon_rst_n(rst_n),
        .target(target),
        .target_write(1'b0),
        .monitor_en(1'b0),
        .measure_start(measure_start),
        .measure_window(measure_window),
        .measure_ready(measure_ready),
        .measure_done(measure_done),
        .edge_count(edge_count),
        .flag(flag),
        .monitor_count(monitor_count)
    );

    bit low_gain = 1'b0;
    real reach_hz = REACH_HZ;

    function automatic real band_hz(input int code, input logic [1:0] select);
        real f;
        if (low_gain) f = TOP_HZ - code * TOP_STEP_HZ + (TOP_STEP_HZ - BOTTOM_STEP_HZ) * code * (code - 1) / 60.0;
        else f = TOP_HZ - code * STEP_HZ;
        if (select == 2'b10) f += reach_hz;
        if (select == 2'b01) f -= reach_hz;
        return f;
    endfunction

    // Monitor clock fout/32, following band and preset.
    always begin
        #(16.0e9 / band_hz(band, preset_sel)) mon_clk = ~mon_clk;
    end

    // CHECKS
    int errors = 0;
    int checks = 0;

    task automatic fail_check(input string message);
        errors++;
        $display("ERROR: %s", message);
    endtask

    task automatic run_search(input real target_hz, output real took_us);
        real ratio, start_ns;
        ratio = target_hz / (2.0 * FREF_HZ);
        target = 25'($rtoi(ratio * 1048576.0 + 0.5));
        @(posedge clk);
        run <= 1'b1;
        start_ns = $realtime;
        do @(posedge clk); while (!done);
        took_us = ($realtime - start_ns) / 1000.0;
        @(posedge clk);
        checks++;
        if (preset_sel != 2'b00) fail_check($sformatf("%.4f GHz: preset not back at vmid", target_hz / 1e9));
    endtask

    task automatic release_search();
        run <= 1'b0;
        repeat (3) @(posedge clk);
    endtask

    task automatic search(input real target_hz, input bit expect_fail, input int expect_band);
        real residual, took_us;
        run_search(target_hz, took_us);
        residual = band_hz(band, 2'b00) - target_hz;
        if (fail !== expect_fail) begin
            fail_check($sformatf("%.4f GHz: fail = %b, expected %b (band %0d)", target_hz / 1e9, fail, expect_fail, band));
        end else if (expect_band >= 0 && band != expect_band) begin
            fail_check($sformatf("%.4f GHz: band %0d, expected %0d", target_hz / 1e9, band, expect_band));
        end else if (!expect_fail && (residual > RESIDUAL_HZ || residual < -RESIDUAL_HZ)) begin
            fail_check($sformatf("%.4f GHz: band %0d is %.2f MHz off", target_hz / 1e9, band, residual / 1e6));
        end
        $display("target %.4f GHz: band %0d, residual %+.2f MHz, fail %b, %.2f us", target_hz / 1e9, band,
                 residual / 1e6, fail, took_us);
        release_search();
    endtask

    // A target beyond an end must fail, one more than two end counts inside must not, and a band
    // found must reach the target inside its window.
    real worst_residual_hz, longest_us;
    int settled, failed_near_end;

    task automatic sweep_target(input real target_hz);
        real residual, took_us, top, bottom;
        bit outside, clear_inside;
        top = band_hz(0, 2'b10);
        bottom = band_hz(31, 2'b01);
        outside = target_hz > top || target_hz < bottom;
        clear_inside = target_hz < top - END_CLEARANCE_HZ && target_hz > bottom + END_CLEARANCE_HZ;
        run_search(target_hz, took_us);
        if (took_us > longest_us) longest_us = took_us;
        residual = band_hz(band, 2'b00) - target_hz;
        $display("sweep %.4f GHz: band %0d, residual %+.2f MHz, fail %b", target_hz / 1e9, band, residual / 1e6, fail);
        if (fail) begin
            if (clear_inside) fail_check($sformatf("%.4f GHz: failed %.2f MHz inside the band set", target_hz / 1e9,
                                                   (target_hz > band_hz(16, 2'b00) ? top - target_hz : target_hz - bottom) / 1e6));
            else if (!outside) failed_near_end++;
        end else if (outside) begin
            fail_check($sformatf("%.4f GHz: outside the band set, but band %0d passed", target_hz / 1e9, band));
        end else begin
            settled++;
            if (residual < 0) residual = -residual;
            if (residual > worst_residual_hz) worst_residual_hz = residual;
            if (residual > reach_hz)
                fail_check($sformatf("%.4f GHz: band %0d is %.2f MHz off, beyond its reach of %.1f MHz",
                                     target_hz / 1e9, band, residual / 1e6, reach_hz / 1e6));
        end
        release_search();
    endtask

    real top_end, bottom_end;

    initial begin
        top_end = band_hz(0, 2'b10);
        bottom_end = band_hz(31, 2'b01);
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        repeat (3) @(posedge clk);

        // SWEEP OVER THE BANDS
        for (real f = bottom_end + 8.0e6; f <= top_end - 8.0e6; f += 7.3e6) search(f, 1'b0, -1);

        // ENDS
        search(top_end - 8.0e6, 1'b0, 0);
        search(top_end + 8.0e6, 1'b1, 0);
        search(bottom_end + 8.0e6, 1'b0, 31);
        search(bottom_end - 8.0e6, 1'b1, 31);
        search(band_hz(1, 2'b00) + 2.0e6, 1'b0, 1);
        search(band_hz(31, 2'b00) - 2.0e6, 1'b0, 31);
        search(4.0e9, 1'b1, 0);
        search(2.5e9, 1'b1, 31);

        // JUST OUTSIDE THE ENDS
        // Within one count of the end count, a target beyond the end band must still fail.
        for (int offset_mhz = 1; offset_mhz <= 6; offset_mhz++) begin
            search(top_end + offset_mhz * 1.0e6, 1'b1, 0);
            search(bottom_end - offset_mhz * 1.0e6, 1'b1, 31);
        end

        // ABORT
        // A search cut short by the sequencer must start afresh on the next run.
        target = 25'd16384000;
        run <= 1'b1;
        repeat (700) @(posedge clk);
        run <= 1'b0;
        repeat (2) @(posedge clk);
        search(3.125e9, 1'b0, -1);

        // EVERY BAND PAIR AT THE LOWEST KVCO
        low_gain = 1'b1;
        reach_hz = LOW_REACH_HZ;
        worst_residual_hz = 0.0;
        longest_us = 0.0;
        settled = 0;
        failed_near_end = 0;
        for (real f = band_hz(31, 2'b01) - 3.1e6; f <= band_hz(0, 2'b10) + 3.1e6; f += 1.1e6) sweep_target(f);
        $display("lowest Kvco: %0d targets settled, worst residual %.2f MHz against a reach of %.1f MHz, %0d failed within %.2f MHz of an end, longest search %.2f us",
                 settled, worst_residual_hz / 1e6, reach_hz / 1e6, failed_near_end, END_CLEARANCE_HZ / 1e6, longest_us);

        if (errors == 0) $display("PASS band_search_tb: %0d searches", checks);
        else $display("FAIL band_search_tb: %0d of %0d searches", errors, checks);
        $finish;
    end

endmodule
