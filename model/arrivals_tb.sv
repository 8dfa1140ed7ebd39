// Self-checking test of the pixel's arrival generator: rate and exponential gaps on a fixed seed.
`timescale 1ns/1ps

`ifndef TABLE
`define TABLE "tests/cases/model_fixed.csv"
`endif

module arrivals_tb;

    localparam int  GAPS      = 20000;
    localparam real RATE_TOL  = 0.03;     // relative, about 4 sigma at 20,000 gaps
    localparam real ABOVE_TOL = 0.015;    // about 4 sigma of the fraction above the mean
    localparam real CV_TOL    = 0.04;

    real  photon_rate = 0, pdp = 1, dcr = 0;
    logic out, onset;
    int   failures = 0;

    // GATE stays low, so every arrival is drawn and none starts a cycle
    pixel #(.TABLE(`TABLE), .CORNER("fixed"), .SEED(7)) dut (
        .gate(1'b0), .crst(1'b0), .photon(1'b0), .vcon(0.6), .photon_rate(photon_rate),
        .pdp(pdp), .dcr(dcr), .out(out), .onset(onset)
    );

    real gaps [GAPS];

    task automatic check(string name, real rate, bit dark);
        real last, mean, above, spread, cv;
        if (dark) @(dut.dark_arrival);
        else @(dut.photon_arrival);
        last = $realtime;
        for (int i = 0; i < GAPS; i++) begin
            if (dark) @(dut.dark_arrival);
            else @(dut.photon_arrival);
            gaps[i] = $realtime - last;
            last = $realtime;
        end

        mean = 0;
        foreach (gaps[i]) mean += gaps[i];
        mean /= GAPS;
        above = 0;
        spread = 0;
        foreach (gaps[i]) begin
            if (gaps[i] > mean) above += 1;
            spread += (gaps[i] - mean) ** 2;
        end
        above /= GAPS;
        cv = $sqrt(spread / (GAPS - 1)) / mean;

        $display("%s: rate %.4f per ns (expected %.4f), above the mean %.4f (exp(-1) = %.4f), cv %.4f",
                 name, 1.0 / mean, rate, above, $exp(-1.0), cv);
        if ($abs(1.0 / mean / rate - 1.0) > RATE_TOL) begin
            $display("FAIL: %s: rate %.4f per ns against %.4f", name, 1.0 / mean, rate);
            failures++;
        end
        if ($abs(above - $exp(-1.0)) > ABOVE_TOL) begin
            $display("FAIL: %s: %.4f of the gaps exceed the mean, not exp(-1)", name, above);
            failures++;
        end
        if ($abs(cv - 1.0) > CV_TOL) begin
            $display("FAIL: %s: coefficient of variation %.4f, not 1", name, cv);
            failures++;
        end
    endtask

    initial begin
        #1;
        photon_rate = 0.5;
        check("photons at 0.5 per ns", 0.5, 0);

        // a rate change mid-run, then thinning by PDP
        photon_rate = 2.0;
        check("photons at 2 per ns", 2.0, 0);
        pdp = 0.25;
        check("photons at 2 per ns, PDP 0.25", 0.5, 0);

        photon_rate = 0;
        dcr = 0.1;
        check("dark counts at 0.1 per ns", 0.1, 1);

        if (failures > 0) $fatal(1, "arrivals_tb: %0d checks failed", failures);
        $display("PASS: arrival generator");
        $finish;
    end

endmodule
