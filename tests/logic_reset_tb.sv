// Reset test: every output of wurtx_logic must be known after reset.
`timescale 1ns / 1ps

module logic_reset_tb;

    localparam int CASES = 6;
    localparam int CHECK_CYCLES = 400;

    logic ref_clk = 1'b0;
    logic div_clk = 1'b0;
    logic mon_clk = 1'b0;
    logic rst_n = 1'b1;
    logic psel = 1'b0;
    logic penable = 1'b0;
    logic pwrite = 1'b0;
    logic [5:0] paddr = '0;
    logic [31:0] pwdata = '0;

    logic [31:0] prdata;
    logic bias_en, pfd_en, preset, mon_en, lock, lock_lost, search_fail, mon_flag;
    logic [1:0] preset_sel, trim;
    logic [4:0] band, ratio;

    // CLOCKS
    // Unrelated periods near 100 MHz, so that reset is released at every phase between them.
    always #5.0 ref_clk = ~ref_clk;
    always #5.07 div_clk = ~div_clk;
    always #5.19 mon_clk = ~mon_clk;

    wurtx_logic dut (
        .ref_clk(ref_clk),
        .rst_n(rst_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .div_clk(div_clk),
        .mon_clk(mon_clk),
        .bias_en(bias_en),
        .pfd_en(pfd_en),
        .preset(preset),
        .preset_sel(preset_sel),
        .trim(trim),
        .band(band),
        .mon_en(mon_en),
        .ratio(ratio),
        .lock(lock),
        .lock_lost(lock_lost),
        .search_fail(search_fail),
        .mon_flag(mon_flag)
    );

    // CHECK
    localparam int OUTPUTS = 13;
    bit [OUTPUTS-1:0] seen_unknown;
    int unknown_outputs = 0;

    function automatic bit unknown(input logic [31:0] value);
        return $isunknown(value);
    endfunction

    task automatic check_outputs();
        logic [31:0] values [OUTPUTS];
        values[0] = prdata;
        values[1] = 32'(bias_en);
        values[2] = 32'(pfd_en);
        values[3] = 32'(preset);
        values[4] = 32'(preset_sel);
        values[5] = 32'(trim);
        values[6] = 32'(band);
        values[7] = 32'(mon_en);
        values[8] = 32'(ratio);
        values[9] = 32'(lock);
        values[10] = 32'(lock_lost);
        values[11] = 32'(search_fail);
        values[12] = 32'(mon_flag);
        for (int i = 0; i < OUTPUTS; i++) if (unknown(values[i])) seen_unknown[i] = 1'b1;
    endtask

    // APB READ
    task automatic read_register(input logic [5:0] address);
        @(posedge ref_clk);
        psel <= 1'b1;
        paddr <= address;
        pwrite <= 1'b0;
        @(posedge ref_clk);
        penable <= 1'b1;
        @(posedge ref_clk);
        #1 check_outputs();
        psel <= 1'b0;
        penable <= 1'b0;
    endtask

    // CASES
    // Reset lengths from well under one clock period to 2 us, asserted and released off the grid.
    real reset_ns [CASES] = '{0.4, 3.3, 17.9, 101.7, 555.5, 2003.1};

    initial begin
        int failures_in_case;

        #23.3;
        for (int n = 0; n < CASES; n++) begin
            seen_unknown = '0;
            rst_n = 1'b0;
            #0.2 check_outputs();
            #(reset_ns[n] - 0.2);
            check_outputs();
            rst_n = 1'b1;
            repeat (CHECK_CYCLES) begin
                @(posedge ref_clk);
                #0.5 check_outputs();
                @(negedge ref_clk);
                #0.5 check_outputs();
            end
            for (int address = 0; address < 64; address += 4) read_register(6'(address));
            failures_in_case = $countones(seen_unknown);
            unknown_outputs += failures_in_case;
            $display("reset of %0.1f ns: %0d unknown outputs (mask %b)", reset_ns[n], failures_in_case, seen_unknown);
            #(37.7 * (n + 1));
        end
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
