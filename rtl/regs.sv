// APB register block of the synthesiser, without wait states.
`timescale 1ns / 1ps

module regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        psel,
    input  logic        penable,
    input  logic        pwrite,
    input  logic [5:0]  paddr,
    input  logic [31:0] pwdata,
    output logic [31:0] prdata,
    input  logic        lock,
    input  logic        lock_lost,
    input  logic        search_fail,
    input  logic        mon_flag,
    input  logic [4:0]  band,
    input  logic [3:0]  state,
    input  logic [15:0] monitor_count,
    output logic        enable,
    output logic        restart,          // one cycle, on a write of CONTROL bit 1
    output logic        dither_en,
    output logic        override_en,
    output logic        hold,
    output logic [4:0]  int_part,
    output logic [19:0] frac,
    output logic [4:0]  override_band,
    output logic [1:0]  trim,
    output logic [1:0]  override_preset,
    output logic        clear_lost,       // one cycle, on a restart or a write of STATUS bit 1
    output logic        target_write      // one cycle, after a write of INTEGER or FRACTION
);

    // ADDRESS MAP
    localparam logic [5:0] CONTROL = 6'h00;
    localparam logic [5:0] INTEGER = 6'h04;
    localparam logic [5:0] FRACTION = 6'h08;
    localparam logic [5:0] BAND = 6'h0c;
    localparam logic [5:0] TRIM = 6'h10;
    localparam logic [5:0] PRESET = 6'h14;
    localparam logic [5:0] STATUS = 6'h18;
    localparam logic [5:0] COUNT = 6'h1c;

    logic write;
    assign write = psel && penable && pwrite;

    // WRITES
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            enable <= 1'b1;
            restart <= 1'b0;
            dither_en <= 1'b1;
            override_en <= 1'b0;
            hold <= 1'b0;
            int_part <= 5'd15;
            frac <= 20'd655360;
            override_band <= 5'd16;
            trim <= 2'd1;
            override_preset <= 2'b00;
            clear_lost <= 1'b0;
            target_write <= 1'b0;
        end else begin
            restart <= 1'b0;
            clear_lost <= 1'b0;
            target_write <= write && (paddr == INTEGER || paddr == FRACTION);
            if (write) begin
                case (paddr)
                    CONTROL: begin
                        enable <= pwdata[0];
                        restart <= pwdata[1];
                        clear_lost <= pwdata[1];
                        dither_en <= pwdata[2];
                        override_en <= pwdata[3];
                        hold <= pwdata[4];
                    end
                    INTEGER: int_part <= pwdata[4:0];
                    FRACTION: frac <= pwdata[19:0];
                    BAND: override_band <= pwdata[4:0];
                    TRIM: trim <= pwdata[1:0];
                    PRESET: override_preset <= pwdata[1:0];
                    STATUS: clear_lost <= pwdata[1];
                    default: ;
                endcase
            end
        end
    end

    // READS
    always_comb begin
        prdata = '0;
        if (psel) begin
            case (paddr)
                CONTROL: prdata = {27'b0, hold, override_en, dither_en, 1'b0, enable};
                INTEGER: prdata = {27'b0, int_part};
                FRACTION: prdata = {12'b0, frac};
                BAND: prdata = {27'b0, override_band};
                TRIM: prdata = {30'b0, trim};
                PRESET: prdata = {30'b0, override_preset};
                STATUS: prdata = {12'b0, state, 3'b0, band, 4'b0, mon_flag, search_fail, lock_lost, lock};
                COUNT: prdata = {16'b0, monitor_count};
                default: prdata = '0;
            endcase
        end
    end

endmodule
