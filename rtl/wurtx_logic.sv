// Digital part of the synthesiser: registers, sequencer, band search, monitor, lock detect and modulator.
`timescale 1ns / 1ps

module wurtx_logic (
    input  logic        ref_clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    input  logic        div_clk,
    input  logic        mon_clk,
    output logic        bias_en,
    output logic        pfd_en,
    output logic        preset,
    output logic [1:0]  preset_sel,
    output logic [1:0]  trim,
    output logic [4:0]  band,
    output logic        mon_en,
    output logic [4:0]  ratio,
    output logic        lock,
    output logic        lock_lost,
    output logic        search_fail,
    output logic        mon_flag
);

    // RESET SYNCHRONISERS
    // Reset is asserted at once in every domain and released on two edges of that domain's clock.
    logic [1:0] ref_reset, mon_reset, div_reset;
    logic ref_rst_n, mon_rst_n, div_rst_n;

    always_ff @(posedge ref_clk or negedge rst_n) begin
        if (!rst_n) ref_reset <= '0;
        else ref_reset <= {ref_reset[0], 1'b1};
    end

    always_ff @(posedge mon_clk or negedge rst_n) begin
        if (!rst_n) mon_reset <= '0;
        else mon_reset <= {mon_reset[0], 1'b1};
    end

    always_ff @(posedge div_clk or negedge rst_n) begin
        if (!rst_n) div_reset <= '0;
        else div_reset <= {div_reset[0], 1'b1};
    end

    assign ref_rst_n = ref_reset[1];
    assign mon_rst_n = mon_reset[1];
    assign div_rst_n = div_reset[1];

    // REGISTERS
    logic enable, restart, dither_en, override_en, hold, clear_lost, target_write;
    logic [4:0] int_part, override_band;
    logic [19:0] frac;
    logic [1:0] override_preset;
    logic [3:0] state;
    logic [15:0] monitor_count;

    regs registers (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .psel(psel),
        .penable(penable),
        .pwrite(pwrite),
        .paddr(paddr),
        .pwdata(pwdata),
        .prdata(prdata),
        .lock(lock),
        .lock_lost(lock_lost),
        .search_fail(search_fail),
        .mon_flag(mon_flag),
        .band(band),
        .state(state),
        .monitor_count(monitor_count),
        .enable(enable),
        .restart(restart),
        .dither_en(dither_en),
        .override_en(override_en),
        .hold(hold),
        .int_part(int_part),
        .frac(frac),
        .override_band(override_band),
        .trim(trim),
        .override_preset(override_preset),
        .clear_lost(clear_lost),
        .target_write(target_write)
    );

    // SEQUENCER
    logic search_run, search_done, search_failed;
    logic dsm_en, monitor_en, slipped;

    sequencer control (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .div_clk(div_clk),
        .enable(enable),
        .restart(restart),
        .override_en(override_en),
        .hold(hold),
        .search_done(search_done),
        .search_fail(search_failed),
        .lock(lock),
        .slipped(slipped),
        .state(state),
        .bias_en(bias_en),
        .mon_en(mon_en),
        .preset(preset),
        .search_run(search_run),
        .dsm_en(dsm_en),
        .pfd_en(pfd_en),
        .monitor_en(monitor_en),
        .failed(search_fail)
    );

    // BAND SEARCH AND MONITOR
    logic [24:0] target;
    logic measure_start, measure_ready, measure_done;
    logic [1:0] measure_window;
    logic [15:0] edge_count;
    logic [4:0] search_band;
    logic [1:0] search_preset;

    assign target = {int_part, frac};

    band_search search (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .run(search_run),
        .target(target),
        .measure_ready(measure_ready),
        .measure_done(measure_done),
        .edge_count(edge_count),
        .measure_start(measure_start),
        .measure_window(measure_window),
        .band(search_band),
        .preset_sel(search_preset),
        .done(search_done),
        .fail(search_failed)
    );

    freq_monitor monitor (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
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
        .flag(mon_flag),
        .monitor_count(monitor_count)
    );

    assign band = override_en ? override_band : search_band;
    assign preset_sel = override_en ? override_preset : search_preset;

    // LOCK DETECT
    lock_detect detector (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .div_clk(div_clk),
        .div_rst_n(div_rst_n),
        .enable(pfd_en),
        .clear_lost(clear_lost),
        .lock(lock),
        .lock_lost(lock_lost),
        .slipped(slipped)
    );

    // MODULATOR
    // With the modulator off, the MMD runs a whole ratio under the target for fractions below 1/4,
    // so that the div edge moves ahead by 0.25 to 1.25 div2 periods a cycle during the alignment.
    logic [4:0] dsm_int_part;

    assign dsm_int_part = (dsm_en || frac[19:18] != 2'b00) ? int_part : int_part - 5'd1;

    dsm modulator (
        .clk(ref_clk),
        .rst_n(ref_rst_n),
        .enable(dsm_en),
        .int_part(dsm_int_part),
        .frac(frac),
        .dither_en(dither_en),
        .r(ratio),
        .range_error()
    );

endmodule
