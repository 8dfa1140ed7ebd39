// Reads a parameter table into the pixel model and runs it briefly.
`timescale 1ns/1ps

`ifndef TABLE
`define TABLE "model/corners.csv"
`endif
`ifndef CORNER
`define CORNER "tt"
`endif

module table_tb;

    logic out, onset;

    pixel #(.TABLE(`TABLE), .CORNER(`CORNER)) dut (
        .gate(1'b1), .crst(1'b0), .photon(1'b0), .vcon(0.6), .photon_rate(1.0), .pdp(0.5),
        .dcr(0.0), .out(out), .onset(onset)
    );

    initial begin
        #100;
        $display("table_tb: the model ran on %s, corner %s", `TABLE, `CORNER);
        $finish;
    end

endmodule
