// OOK record on the pixel model, with GATE and CRST from the sequencer on the bit clock.
`timescale 1ns/1ps

`ifndef TABLE
`define TABLE "model/corners.csv"
`endif
`ifndef CORNER
`define CORNER "tt"
`endif

module ook_tb;

    localparam int RESET_CYCLES = 3;

    // SETTINGS
    int    mode, bits, data_seed;
    real   bit_ns, rate_one, rate_zero, pdp, dcr, vcon;
    string path;

    initial begin
        if (!$value$plusargs("mode=%d", mode) || !$value$plusargs("bits=%d", bits)
                || !$value$plusargs("bit_ns=%f", bit_ns) || !$value$plusargs("rate_one=%f", rate_one)
                || !$value$plusargs("rate_zero=%f", rate_zero) || !$value$plusargs("pdp=%f", pdp)
                || !$value$plusargs("dcr=%f", dcr) || !$value$plusargs("vcon=%f", vcon)
                || !$value$plusargs("events=%s", path))
            $fatal(1, "ook_tb: +mode, +bits, +bit_ns, +rate_one, +rate_zero, +pdp, +dcr, +vcon and +events are required");
        if (!$value$plusargs("data_seed=%d", data_seed)) data_seed = 1;
    end

    // SEQUENCER
    // One-bit window at bit 0 of each frame in the time-gated mode
    logic clk = 0, rst_n = 0, gate, crst;

    sequencer sequencer (
        .clk(clk), .rst_n(rst_n), .mode(mode[1:0]), .width(2'd0), .phase(2'd0),
        .gate(gate), .crst(crst)
    );

    initial begin
        #1;
        forever #(bit_ns / 2) clk = ~clk;
    end

    // PIXEL
    real  photon_rate = 0;
    logic out, onset;

    pixel #(.TABLE(`TABLE), .CORNER(`CORNER), .SEED(11)) dut (
        .gate(gate), .crst(crst), .photon(1'b0), .vcon(vcon), .photon_rate(photon_rate),
        .pdp(pdp), .dcr(dcr), .out(out), .onset(onset)
    );

    // BITS
    // rst_n rises between edges, and bit 0 starts on the third rising edge after it, when the
    // sequencer's synchroniser has let go.
    int descriptor, edges = 0, index = -1, value, crst_rises = 0;

    initial begin
        #1;
        repeat (RESET_CYCLES) @(posedge clk);
        #(bit_ns / 4) rst_n = 1;
        descriptor = $fopen(path, "w");
        if (descriptor == 0) $fatal(1, "ook_tb: cannot write %s", path);
    end

    always @(posedge clk) if (rst_n) begin
        edges++;
        if (edges >= 3) begin
            index++;
            if (index == bits) begin
                if (crst_rises != (mode == 1 ? bits : mode == 2 ? (bits + 3) / 4 : 0))
                    $fatal(1, "ook_tb: %0d CRST rises in %0d bits of mode %0d", crst_rises, bits,
                           mode);
                $fdisplay(descriptor, "span_ns %.4f", $realtime);
                $fclose(descriptor);
                $finish;
            end
            value = $random(data_seed) & 1;
            photon_rate = value ? rate_one : rate_zero;
            $fdisplay(descriptor, "bit %0d %0d %.4f %0d", index, value, $realtime,
                      mode != 2 || index % 4 == 0);
        end
    end

    always @(posedge out) $fdisplay(descriptor, "out %.4f", $realtime);

    // SEQUENCER TIMING
    // Bit starts must be where the sequencer puts them: a CRST rise at every bit start in the
    // clock-driven mode, and GATE rising at bit 0 of each frame in the time-gated mode.
    always @(posedge crst) begin
        if (index < 0 || (mode == 2 && index % 4 != 0) || mode == 0)
            $fatal(1, "ook_tb: CRST rose at %.3f ns, not at a selected bit start", $realtime);
        crst_rises++;
    end

    always @(posedge gate) if (mode == 2 && index % 4 != 0)
        $fatal(1, "ook_tb: GATE rose at %.3f ns in bit %0d of its frame", $realtime, index % 4);

endmodule
