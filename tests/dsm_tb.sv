// Self-checking Icarus testbench for the delta-sigma modulator.
`timescale 1ns / 1ps

module dsm_tb;

    localparam int FRAC_BITS = 20;
    localparam longint ONE = 64'd1 << FRAC_BITS;
    localparam int CYCLES = 65536;
    localparam int MAX_REPORTS = 20;

    // DUT
    logic clk = 1'b1;
    logic rst_n;
    logic enable = 1'b1;
    logic [4:0] int_part = 5'd15;
    logic [19:0] frac = 20'd655360;
    logic dither_en = 1'b1;
    logic [4:0] r;
    logic range_error;

    always #5 clk = ~clk;

    dsm dut (
        .clk(clk),
        .rst_n(rst_n),
        .enable(enable),
        .int_part(int_part),
        .frac(frac),
        .dither_en(dither_en),
        .r(r),
        .range_error(range_error)
    );

    int errors = 0;
    int checks = 0;

    task automatic fail(input string message);
        errors++;
        if (errors <= MAX_REPORTS) $display("ERROR: t=%0t %s", $time, message);
    endtask

    // REFERENCE MODEL
    // Error-feedback form of the same NTF: w = u - 3 e[n-1] + 3 e[n-2] - e[n-3], y = floor(w), e = y - w.
    // It shares no structure with the CIFF integrators, so equal outputs show that the NTF is (1 - z^-1)^3.
    longint e1, e2, e3;
    logic [22:0] model_lfsr;

    task automatic model_reset();
        e1 = 0;
        e2 = 0;
        e3 = 0;
        model_lfsr = 23'h5a3c96;
    endtask

    function automatic longint floor_div(input longint value);
        longint quotient;
        quotient = value / ONE;
        if (value < 0 && quotient * ONE != value) quotient = quotient - 1;
        return quotient;
    endfunction

    task automatic model_step(input longint frac_code, input bit dither_on, output longint y);
        longint u, w, e0;
        u = frac_code + ((dither_on && model_lfsr[22]) ? 1 : 0);
        w = u - 3 * e1 + 3 * e2 - e3;
        y = floor_div(w);
        e0 = y * ONE - w;
        e3 = e2;
        e2 = e1;
        e1 = e0;
        model_lfsr = {model_lfsr[21:0], model_lfsr[22] ^ model_lfsr[17]};
    endtask

    // HELPERS
    task automatic check_known(input string where);
        checks++;
        if ((^{r, range_error}) === 1'bx) fail($sformatf("%s: unknown output r=%b range_error=%b", where, r, range_error));
    endtask

    task automatic restart();
        @(posedge clk);
        rst_n = 1'b0;
        #1;
        check_known("in reset");
        if (r !== 5'd15 || range_error !== 1'b0) fail($sformatf("reset value r=%0d range_error=%b", r, range_error));
        model_reset();
        @(posedge clk);
        rst_n = 1'b1;
    endtask

    // One cycle: inputs change on the rising edge as the register block drives them,
    // the DUT samples on the falling edge, and the outputs are checked 1 ns later.
    task automatic cycle(input logic [4:0] next_int, input logic [19:0] next_frac, input bit next_dither,
                         output longint y_dut, output longint y_model);
        longint ratio, expected;
        bit expected_flag;
        int_part = next_int;
        frac = next_frac;
        dither_en = next_dither;
        @(negedge clk);
        #1;
        check_known("running");
        model_step(next_frac, next_dither, y_model);
        ratio = longint'(next_int) + y_model;
        expected_flag = ratio < 8 || ratio > 31;
        expected = ratio < 8 ? 8 : (ratio > 31 ? 31 : ratio);
        checks++;
        if (r !== 5'(expected) || range_error !== expected_flag)
            fail($sformatf("int %0d frac %0d: r=%0d range_error=%b, model r=%0d range_error=%b",
                           next_int, next_frac, r, range_error, expected, expected_flag));
        y_dut = longint'(r) - longint'(next_int);
        @(posedge clk);
    endtask

    // Constant fraction from reset. The sum of y - u telescopes to (1 - z^-1)^2 e at the last cycle,
    // which lies in (-2, 2), so |sum(y) - N frac| < 2 plus at most N LSB of dither.
    task automatic constant_fraction(input logic [19:0] code, input bit dither_on, input string name);
        longint y, y_model, sum, deviation, low, high;
        int y_min, y_max, changes;
        longint previous;
        restart();
        sum = 0;
        y_min = 99;
        y_max = -99;
        changes = 0;
        previous = 0;
        for (int n = 0; n < CYCLES; n++) begin
            cycle(5'd15, code, dither_on, y, y_model);
            sum += y_model;
            if (y_model < y_min) y_min = int'(y_model);
            if (y_model > y_max) y_max = int'(y_model);
            if (n > 0 && y_model != previous) changes++;
            previous = y_model;
            checks++;
            if (y_model < -3 || y_model > 4) fail($sformatf("%s: y=%0d outside -3..4", name, y_model));
        end
        deviation = sum * ONE - longint'(CYCLES) * longint'(code);
        low = -2 * ONE;
        high = 2 * ONE + (dither_on ? longint'(CYCLES) : 0);
        checks++;
        if (deviation <= low || deviation >= high)
            fail($sformatf("%s: sum(y) - N frac = %0d LSB, bound (%0d, %0d)", name, deviation, low, high));
        $display("INFO: %s dither %0d: mean y %.9f, frac %.9f, y %0d..%0d, %0d changes",
                 name, dither_on, real'(sum) / CYCLES, real'(code) / ONE, y_min, y_max, changes);
        if (code == 0 && !dither_on && changes != 0) fail("fraction 0 without dither must hold y at 0");
        if (code == 0 && dither_on && changes == 0) fail("fraction 0 with dither left y constant, dither is dead");
    endtask

    // TESTS
    longint y, y_model;

    initial begin
        // reset with every input known
        #0.5 rst_n = 1'b0;
        #0.5;
        check_known("reset at time 0");
        if (r !== 5'd15) fail($sformatf("reset r=%0d", r));

        constant_fraction(20'd0, 1'b0, "0.0");
        constant_fraction(20'd0, 1'b1, "0.0");
        constant_fraction(20'd262144, 1'b1, "0.25");
        constant_fraction(20'd655360, 1'b1, "0.625");
        constant_fraction(20'd655360, 1'b0, "0.625");
        constant_fraction(20'hfffff, 1'b1, "1 - 2^-20");

        // fraction and dither changed every cycle
        restart();
        for (int n = 0; n < 20000; n++) begin
            cycle(5'd15, 20'($urandom), 1'($urandom), y, y_model);
            checks++;
            if (y_model < -3 || y_model > 4) fail($sformatf("random input: y=%0d outside -3..4", y_model));
        end

        // ratio beyond the MMD range is clamped and flagged
        restart();
        for (int n = 0; n < 2000; n++) cycle(5'd2, 20'd655360, 1'b1, y, y_model);
        restart();
        for (int n = 0; n < 2000; n++) cycle(5'd29, 20'd655360, 1'b1, y, y_model);

        // disabled: integer ratio, states cleared
        restart();
        enable = 1'b0;
        for (int n = 0; n < 100; n++) begin
            int_part = 5'd17;
            frac = 20'($urandom);
            @(negedge clk);
            #1;
            check_known("disabled");
            checks++;
            if (r !== 5'd17 || range_error !== 1'b0) fail($sformatf("disabled: r=%0d", r));
        end
        enable = 1'b1;

        // reset asserted between clock edges
        restart();
        for (int n = 0; n < 37; n++) cycle(5'd15, 20'd655360, 1'b1, y, y_model);
        #2.3;
        rst_n = 1'b0;
        #0.1;
        check_known("asynchronous reset");
        checks++;
        if (r !== 5'd15 || range_error !== 1'b0) fail($sformatf("asynchronous reset: r=%0d", r));
        rst_n = 1'b1;

        if (errors == 0) $display("PASS dsm_tb: %0d checks", checks);
        else $display("FAIL dsm_tb: %0d errors in %0d checks", errors, checks);
        $finish;
    end

endmodule
