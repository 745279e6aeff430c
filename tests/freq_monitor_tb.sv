// Self-checking testbench for the frequency monitor and its clock crossing.
`timescale 1ns / 1ps

module freq_monitor_tb;

    localparam real FREF_HZ = 100.0e6;
    localparam real WANDER_NS = 1.2;

    logic clk = 1'b0;
    logic mon_clk = 1'b0;
    logic rst_n = 1'b0;
    logic mon_rst_n = 1'b0;
    logic [24:0] target = {5'd15, 20'd655360};
    logic monitor_en = 1'b0;
    logic measure_start = 1'b0;
    logic [1:0] measure_window = 2'd0;
    logic target_write = 1'b0;
    logic measure_ready, measure_done, flag;
    logic [15:0] edge_count, monitor_count;

    always #5 clk = ~clk;

    freq_monitor dut (
        .clk(clk),
        .rst_n(rst_n),
        .mon_clk(mon_clk),
        .mon_rst_n(mon_rst_n),
        .target(target),
        .target_write(target_write),
        .monitor_en(monitor_en),
        .measure_start(measure_start),
        .measure_window(measure_window),
        .measure_ready(measure_ready),
        .measure_done(measure_done),
        .edge_count(edge_count),
        .flag(flag),
        .monitor_count(monitor_count)
    );

    // MONITOR CLOCK
    // Edges of fout/32 on an exact grid, each moved by up to +/-1.2 ns of loop phase wander.
    real fout_hz = 3.125e9;
    bit wander = 1'b0;
    bit stopped = 1'b0;
    int seed = 11;

    initial begin
        real grid_ns, half_ns, offset_ns;
        grid_ns = 3.3;
        forever begin
            half_ns = 16.0e9 / fout_hz;
            grid_ns += half_ns;
            offset_ns = wander ? WANDER_NS * ($itor($urandom(seed) % 2001) / 1000.0 - 1.0) : 0.0;
            seed = seed + 1;
            #(grid_ns + offset_ns - $realtime);
            if (!stopped) mon_clk = ~mon_clk;
        end
    end

    // CHECKS
    int errors = 0;

    task automatic fail_check(input string message);
        errors++;
        $display("ERROR: t=%0t %s", $time, message);
    endtask

    function automatic real nominal_hz();
        return 2.0 * FREF_HZ * (real'(target[24:20]) + real'(target[19:0]) / 1048576.0);
    endfunction

    task automatic monitor_windows(input real ppm, input int count, input bit expect_flag);
        int flags, low, high;
        fout_hz = nominal_hz() * (1.0 + ppm * 1.0e-6);
        monitor_en <= 1'b1;
        flags = 0;
        low = 65535;
        high = 0;
        repeat (count) begin
            wait_monitor_window();
            if (flag) flags++;
            if (monitor_count < low) low = monitor_count;
            if (monitor_count > high) high = monitor_count;
        end
        $display("monitor at %+6.1f ppm, 512 N = %.1f: count %0d to %0d, flagged in %0d of %0d windows",
                 ppm, 1024.0 * nominal_hz() / (2.0 * FREF_HZ), low, high, flags, count);
        if (expect_flag && flags != count) fail_check($sformatf("%+.1f ppm flagged in %0d of %0d windows", ppm, flags, count));
        if (!expect_flag && flags != 0) fail_check($sformatf("%+.1f ppm flagged in %0d of %0d windows", ppm, flags, count));
        monitor_en <= 1'b0;
        repeat (40) @(posedge clk);
    endtask

    task automatic wait_monitor_window();
        // A window ends when the reference side leaves WAIT.
        do @(posedge clk); while (dut.phase != dut.WAIT);
        do @(posedge clk); while (dut.phase == dut.WAIT);
        @(posedge clk);
    endtask

    // A write of the target while a window runs or waits for its count moves the locked loop to the
    // new target with it. Neither that window nor the next may flag.
    task automatic target_change(input bit in_wait, input logic [24:0] new_target);
        int flags;
        fout_hz = nominal_hz();
        monitor_en <= 1'b1;
        wait_monitor_window();
        if (in_wait) do @(posedge clk); while (dut.phase != dut.WAIT);
        else repeat (8000) @(posedge clk);
        target <= new_target;
        target_write <= 1'b1;
        @(posedge clk);
        target_write <= 1'b0;
        fout_hz = nominal_hz();
        flags = 0;
        repeat (2) begin
            wait_monitor_window();
            if (flag) flags++;
        end
        $display("target written %0s: flagged in %0d of 2 windows, last count %0d, 512 N = %.1f",
                 in_wait ? "while a count was in flight" : "inside a window", flags, monitor_count,
                 1024.0 * nominal_hz() / (2.0 * FREF_HZ));
        if (flags != 0) fail_check($sformatf("a locked loop flagged after a target write %0s",
                                             in_wait ? "in flight" : "inside a window"));
        monitor_en <= 1'b0;
        repeat (40) @(posedge clk);
    endtask

    task automatic short_count(input logic [1:0] window, input real hz, input bit expect_zero);
        real expected;
        int cycles;
        fout_hz = hz;
        cycles = (window == 2'd0) ? 192 : (window == 2'd1) ? 512 : 768;
        repeat (20) @(posedge clk);
        while (!measure_ready) @(posedge clk);
        measure_start <= 1'b1;
        measure_window <= window;
        @(posedge clk);
        measure_start <= 1'b0;
        do @(posedge clk); while (!measure_done);
        @(posedge clk);
        expected = expect_zero ? 0.0 : 2.0 * cycles * hz / 32.0 / FREF_HZ;
        if (edge_count < expected - 1.0 || edge_count > expected + 1.0)
            fail_check($sformatf("%0d-cycle count at %.4f GHz: %0d, expected %.2f", cycles, hz / 1e9, edge_count, expected));
        else
            $display("%0d-cycle count at %.4f GHz: %0d, expected %.2f", cycles, hz / 1e9, edge_count, expected);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        mon_rst_n <= 1'b1;
        repeat (5) @(posedge clk);

        // SEARCH WINDOWS
        // Both edges are counted, so each count must land within one of 2 x cycles x fout/32/fref.
        for (real hz = 3.05e9; hz < 3.21e9; hz += 0.0137e9) begin
            short_count(2'd0, hz, 1'b0);
            short_count(2'd1, hz, 1'b0);
            short_count(2'd2, hz, 1'b0);
        end

        // MONITOR AT N = 31.25
        wander = 1'b1;
        monitor_windows(0.0, 3, 1'b0);
        monitor_windows(400.0, 1, 1'b1);
        monitor_windows(-400.0, 1, 1'b1);
        monitor_windows(100.0, 1, 1'b0);
        monitor_windows(-100.0, 1, 1'b0);
        monitor_windows(300.0, 1, 1'b1);
        monitor_windows(-300.0, 1, 1'b1);

        // MONITOR AT N = 32.0
        target = {5'd16, 20'd0};
        monitor_windows(0.0, 1, 1'b0);
        monitor_windows(400.0, 1, 1'b1);
        monitor_windows(-400.0, 1, 1'b1);
        target = {5'd15, 20'd655360};

        // TARGET WRITES
        wander = 1'b1;
        target_change(1'b0, {5'd15, 20'd681574});
        target_change(1'b1, {5'd15, 20'd655360});

        // NO MONITOR CLOCK
        // The window times out, the search reads zero and the monitor flags.
        stopped = 1'b1;
        short_count(2'd0, 3.125e9, 1'b1);
        monitor_windows(0.0, 1, 1'b1);
        stopped = 1'b0;
        short_count(2'd0, 3.125e9, 1'b0);
        short_count(2'd2, 3.125e9, 1'b0);
        if (flag !== 1'b0) fail_check("flag not cleared with the monitor off");

        if (errors == 0) $display("PASS freq_monitor_tb");
        else $display("FAIL freq_monitor_tb: %0d errors", errors);
        $finish;
    end

endmodule
