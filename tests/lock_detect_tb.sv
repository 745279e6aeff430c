// Self-checking testbench for the lock detector with a wandering div clock.
`timescale 1ns / 1ps

module lock_detect_tb;

    localparam real PERIOD_NS = 10.0;
    localparam real WANDER_NS = 1.2;            // modulator phase swing at the PFD
    localparam int WINDOW_CYCLES = 32;
    localparam int LOCK_WINDOWS = 12;

    logic clk = 1'b0;
    logic div_clk = 1'b0;
    logic rst_n = 1'b0;
    logic enable = 1'b0;
    logic clear_lost = 1'b0;
    logic lock, lock_lost, slipped;

    always #5 clk = ~clk;

    lock_detect dut (
        .clk(clk),
        .rst_n(rst_n),
        .div_clk(div_clk),
        .div_rst_n(rst_n),
        .enable(enable),
        .clear_lost(clear_lost),
        .lock(lock),
        .lock_lost(lock_lost),
        .slipped(slipped)
    );

    // DIV CLOCK
    // Each div edge lands at its reference edge plus a random offset within +/-1.2 ns, or it runs
    // at its own period when the loop is off frequency. A slip swallows one edge. A loop that does
    // not pull runs at its own period from a chosen first edge, with 2 ns pulses.
    real div_period_ns = PERIOD_NS;
    bit locked_div = 1'b1;
    bit drift_request = 1'b0;
    bit drifting = 1'b0;
    real drift_lead_ns;
    real drift_next_ns;
    bit slip = 1'b0;
    bit extra = 1'b0;
    int seed = 7;

    // Reference rising edges fall on 5 ns + k x 10 ns.
    initial begin
        real next_ns, offset_ns;
        next_ns = 1.5 * PERIOD_NS;
        forever begin
            if (drifting) begin
                #(drift_next_ns - $realtime);
                div_clk = 1'b1;
                #2 div_clk = 1'b0;
                drift_next_ns += div_period_ns;
                next_ns = PERIOD_NS * ($ceil($realtime / PERIOD_NS) + 0.5);
            end else if (locked_div) begin
                offset_ns = WANDER_NS * ($itor($urandom(seed) % 2001) / 1000.0 - 1.0);
                seed = seed + 1;
                #(next_ns + offset_ns - $realtime);
                if (slip) slip = 1'b0;
                else begin
                    div_clk = 1'b1;
                    #2 div_clk = 1'b0;
                    if (extra) begin
                        extra = 1'b0;
                        #1 div_clk = 1'b1;
                        #1 div_clk = 1'b0;
                    end
                end
                next_ns += PERIOD_NS;
                if (drift_request) begin
                    drift_request = 1'b0;
                    drift_next_ns = next_ns - drift_lead_ns;
                    drifting = 1'b1;
                end
            end else begin
                #(div_period_ns / 2.0) div_clk = ~div_clk;
                next_ns = PERIOD_NS * ($ceil($realtime / PERIOD_NS) + 0.5);
            end
        end
    end

    // CHECKS
    int errors = 0;

    task automatic fail_check(input string message);
        errors++;
        $display("ERROR: t=%0t %s", $time, message);
    endtask

    task automatic windows(input int count);
        repeat (count * WINDOW_CYCLES) @(posedge clk);
    endtask

    int lost_windows;

    task automatic not_pulling(input real offset_ppm, input real lead_ns);
        int claimed;
        div_period_ns = PERIOD_NS / (1.0 + offset_ppm * 1e-6);
        drift_lead_ns = lead_ns;
        drift_request = 1'b1;
        wait (drifting);
        @(posedge clk);
        enable <= 1'b1;
        claimed = 0;
        repeat (40 * WINDOW_CYCLES) begin
            @(posedge clk);
            if (lock !== 1'b0) claimed++;
        end
        $display("not pulling at %+.0f ppm from a %.1f ns lead: lock on %0d of %0d cycles, slipped %b",
                 offset_ppm, lead_ns, claimed, 40 * WINDOW_CYCLES, slipped);
        if (claimed != 0 || slipped !== 1'b1)
            fail_check($sformatf("not pulling at %+.0f ppm: lock on %0d cycles, slipped %b", offset_ppm, claimed, slipped));
        if (lock_lost !== 1'b0) fail_check("lock_lost set without a lock");
        enable <= 1'b0;
        drifting = 1'b0;
        windows(1);
    endtask

    initial begin
        repeat (3) @(posedge clk);
        rst_n <= 1'b1;
        repeat (5) @(posedge clk);
        if (lock !== 1'b0 || lock_lost !== 1'b0) fail_check("lock or lock_lost set after reset");

        // LOCK WITH WANDER
        enable <= 1'b1;
        windows(LOCK_WINDOWS - 1);
        if (lock !== 1'b0) fail_check("lock before twelve windows");
        windows(2);
        if (lock !== 1'b1 || slipped !== 1'b0) fail_check("no lock after thirteen windows with +/-1.2 ns of wander");
        lost_windows = 0;
        repeat (100) begin
            windows(1);
            if (lock !== 1'b1 || lock_lost !== 1'b0) lost_windows++;
        end
        if (lost_windows != 0) fail_check($sformatf("lock dropped in %0d of 100 windows", lost_windows));
        $display("lock held for 100 windows with +/-%.1f ns of wander: %0s", WANDER_NS,
                 lost_windows == 0 ? "yes" : "no");

        // SLIP
        slip = 1'b1;
        windows(2);
        if (lock_lost !== 1'b1) fail_check("a swallowed div edge did not set lock_lost");
        if (lock !== 1'b0) fail_check("lock still claimed after a slip");
        windows(LOCK_WINDOWS + 2);
        if (lock !== 1'b1) fail_check("no relock after the slip");
        if (lock_lost !== 1'b1) fail_check("lock_lost did not hold");
        @(posedge clk) clear_lost <= 1'b1;
        @(posedge clk) clear_lost <= 1'b0;
        repeat (2) @(posedge clk);
        if (lock_lost !== 1'b0) fail_check("lock_lost not cleared");

        // EXTRA EDGE
        extra = 1'b1;
        windows(2);
        if (lock_lost !== 1'b1) fail_check("an extra div edge did not set lock_lost");
        windows(LOCK_WINDOWS + 2);
        @(posedge clk) clear_lost <= 1'b1;
        @(posedge clk) clear_lost <= 1'b0;

        // OFF FREQUENCY
        // 4% fast gains more than one edge in every window, so lock must never be claimed.
        locked_div = 1'b0;
        div_period_ns = PERIOD_NS / 1.04;
        enable <= 1'b0;
        windows(1);
        enable <= 1'b1;
        lost_windows = 0;
        repeat (60) begin
            windows(1);
            if (lock !== 1'b0) lost_windows++;
        end
        if (lost_windows != 0) fail_check($sformatf("lock claimed in %0d of 60 windows at 4%% off", lost_windows));
        if (lock_lost !== 1'b0) fail_check("lock_lost set without a lock");
        if (slipped !== 1'b1) fail_check("no slip reported at 4% off");

        // A LOOP THAT DOES NOT PULL
        // The loop closes with the div edge 0.5 to 2 ns ahead of the reference edge. Off by 2000 ppm
        // or more it crosses the falling edge within twelve windows, and must never claim lock.
        enable <= 1'b0;
        locked_div = 1'b1;
        windows(1);
        not_pulling(3490.0, 0.5);
        not_pulling(-3490.0, 0.5);
        not_pulling(2000.0, 2.0);
        not_pulling(-2000.0, 2.0);
        locked_div = 1'b1;

        // DISABLE
        enable <= 1'b0;
        repeat (2) @(posedge clk);
        if (lock !== 1'b0) fail_check("lock held while disabled");

        if (errors == 0) $display("PASS lock_detect_tb");
        else $display("FAIL lock_detect_tb: %0d errors", errors);
        $finish;
    end

endmodule
