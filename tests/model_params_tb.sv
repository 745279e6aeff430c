// Loads one model parameter file and reports what it read.
`timescale 1ns / 1fs

module model_params_tb;
    import wurtx_model_pkg::*;

    initial begin
        string path;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "no +params");
        load(path);
        $display("loaded vdd %g fref %g pump %0d points band 31 %0d points", vdd, fref, pump_points, band_points[31]);
        $finish;
    end

endmodule
