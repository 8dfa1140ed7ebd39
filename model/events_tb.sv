// Free-running pixel at one setting, writing the time of every OUT rising edge.
`timescale 1ns/1ps

// Icarus passes a string parameter on to a typed one only as a literal, so the table and the
// corner come in as macros.
`ifndef TABLE
`define TABLE "model/corners.csv"
`endif
`ifndef CORNER
`define CORNER "tt"
`endif
`ifndef SEED
`define SEED 1
`endif

module events_tb;

    real   vcon, photon_rate, pdp, dcr, span;
    int    counts, seen, descriptor;
    string path, arrivals;
    logic  photon = 0, out, onset;

    pixel #(.TABLE(`TABLE), .CORNER(`CORNER), .SEED(`SEED)) dut (
        .gate(1'b1), .crst(1'b0), .photon(photon), .vcon(vcon), .photon_rate(photon_rate),
        .pdp(pdp), .dcr(dcr), .out(out), .onset(onset)
    );

    // SETTINGS
    // The run ends after +counts OUT edges or at +span_ns, whichever is given. +arrivals names
    // a file of photon times in ns, one a line, which the photon input replays.
    initial begin
        if (!$value$plusargs("vcon=%f", vcon) || !$value$plusargs("rate=%f", photon_rate)
                || !$value$plusargs("pdp=%f", pdp) || !$value$plusargs("dcr=%f", dcr)
                || !$value$plusargs("events=%s", path))
            $fatal(1, "events_tb: +vcon, +rate, +pdp, +dcr and +events are required");
        if (!$value$plusargs("counts=%d", counts)) counts = 0;
        if (!$value$plusargs("span_ns=%f", span)) span = 0;
        if ((counts > 0) == (span > 0))
            $fatal(1, "events_tb: give exactly one of +counts and +span_ns");
        descriptor = $fopen(path, "w");
        if (descriptor == 0) $fatal(1, "events_tb: cannot write %s", path);
        seen = 0;
        if ($value$plusargs("arrivals=%s", arrivals)) fork replay(); join_none
        if (span > 0) begin
            #(span);
            finish_run();
        end
    end

    // REPLAY
    // Each arrival is a rising edge that falls in the same time step.
    task automatic replay;
        int    file;
        real   arrival;
        string line, word;
        file = $fopen(arrivals, "r");
        if (file == 0) $fatal(1, "events_tb: cannot read %s", arrivals);
        while ($fgets(line, file) != 0) begin
            if ($sscanf(line, "%s", word) != 1) continue;
            if ($sscanf(line, "%f %s", arrival, word) != 1)
                $fatal(1, "events_tb: %s holds a line that is not a time: %s", arrivals, line);
            if (arrival < $realtime)
                $fatal(1, "events_tb: %s goes back to %g ns at %g ns", arrivals, arrival,
                       $realtime);
            #(arrival - $realtime);
            photon = 1'b1;
            photon <= 1'b0;
        end
        $fclose(file);
    endtask

    // RECORD
    always @(posedge out) begin
        $fdisplay(descriptor, "out %.4f", $realtime);
        seen++;
        if (counts > 0 && seen == counts) finish_run();
    end

    task automatic finish_run;
        $fdisplay(descriptor, "span_ns %.4f", $realtime);
        $fclose(descriptor);
        $finish;
    endtask

endmodule
