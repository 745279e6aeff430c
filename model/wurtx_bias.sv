// Bias cell: the mid-rail reference and the pump's preset voltage.
`timescale 1ns / 1fs

module wurtx_bias
    import wurtx_model_pkg::*;
(
    input  logic       ready,       // parameters loaded
    input  logic       bias_en,
    input  logic [1:0] preset_sel,  // {psel1, psel0}
    output real        vmid_v,
    output real        vpreset_v,
    output int         errors
);

    initial errors = 0;

    always @(ready or bias_en or preset_sel) begin
        if (!ready || bias_en !== 1'b1) begin
            vmid_v = 0.0;
            vpreset_v = 0.0;
        end else begin
            vmid_v = vmid;
            case (preset_sel)
                2'b00: vpreset_v = vmid;
                2'b01: vpreset_v = vmid - window;
                2'b10: vpreset_v = vmid + window;
                default: begin
                    vpreset_v = vmid;
                    if (bias_en === 1'b1) begin
                        errors++;
                        $error("bias: preset_sel %b selects no preset voltage", preset_sel);
                    end
                end
            endcase
        end
    end

endmodule
