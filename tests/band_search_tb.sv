// Self-checking testbench for the band search on a linear band stand-in.
`timescale 1ns / 1ps

module band_search_tb;

    // BAND STAND-IN
    // Band 0 runs at 3.375 GHz with vctrl at vmid, each code 15.6 MHz lower, and a band reaches
    // 14 MHz either way at the window ends.
    localparam real TOP_HZ = 3.375e9;
    localparam real STEP_HZ = 15.6e6;
    localparam real REACH_HZ = 14.0e6;
    localparam real FREF_HZ = 100.0e6;
    localparam real COUNT_HZ = 6.25e6;          // one count of the 256-cycle window
    localparam real RESIDUAL_HZ = 11.0e6;       // half a step of 2.5 counts plus one count, on 3.125 MHz counts

    logic clk = 1'b0;
    logic mon_clk = 1'b0;
    logic rst_n = 1'b0;
    logic run = 1'b0;
    logic [24:0] target = '0;

    logic measure_start, measure_long, measure_ready, measure_done;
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
        .measure_long(measure_long),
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
        .monitor_en(1'b0),
        .measure_start(measure_start),
        .measure_long(measure_long),
        .measure_ready(measure_ready),
        .measure_done(measure_done),
        .edge_count(edge_count),
        .flag(flag),
        .monitor_count(monitor_count)
    );

    function automatic real band_hz(input int code, input logic [1:0] select);
        real f;
        f = TOP_HZ - code * STEP_HZ;
        if (select == 2'b10) f += REACH_HZ;
        if (select == 2'b01) f -= REACH_HZ;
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

    task automatic search(input real target_hz, input bit expect_fail, input int expect_band);
        real ratio, residual, start_ns, took_us;
        ratio = target_hz / (2.0 * FREF_HZ);
        target = 25'($rtoi(ratio * 1048576.0 + 0.5));
        @(posedge clk);
        run <= 1'b1;
        start_ns = $realtime;
        do @(posedge clk); while (!done);
        took_us = ($realtime - start_ns) / 1000.0;
        @(posedge clk);
        checks++;
        residual = band_hz(band, 2'b00) - target_hz;
        if (preset_sel != 2'b00) fail_check($sformatf("%.4f GHz: preset not back at vmid", target_hz / 1e9));
        if (fail !== expect_fail) begin
            fail_check($sformatf("%.4f GHz: fail = %b, expected %b (band %0d)", target_hz / 1e9, fail, expect_fail, band));
        end else if (expect_band >= 0 && band != expect_band) begin
            fail_check($sformatf("%.4f GHz: band %0d, expected %0d", target_hz / 1e9, band, expect_band));
        end else if (!expect_fail && (residual > RESIDUAL_HZ || residual < -RESIDUAL_HZ)) begin
            fail_check($sformatf("%.4f GHz: band %0d is %.2f MHz off", target_hz / 1e9, band, residual / 1e6));
        end
        $display("target %.4f GHz: band %0d, residual %+.2f MHz, fail %b, %.2f us", target_hz / 1e9, band,
                 residual / 1e6, fail, took_us);
        run <= 1'b0;
        repeat (3) @(posedge clk);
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

        // ABORT
        // A search cut short by the sequencer must start afresh on the next run.
        target = 25'd16384000;
        run <= 1'b1;
        repeat (700) @(posedge clk);
        run <= 1'b0;
        repeat (2) @(posedge clk);
        search(3.125e9, 1'b0, -1);

        if (errors == 0) $display("PASS band_search_tb: %0d searches", checks);
        else $display("FAIL band_search_tb: %0d of %0d searches", errors, checks);
        $finish;
    end

endmodule
