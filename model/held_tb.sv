// Self-checking test of the pixel model's re-armed window and gap extension, with photons placed.
`timescale 1ns/1ps

`ifndef TABLE
`define TABLE "tests/cases/model_fixed.csv"
`endif

module held_tb;

    // The held row: dead time 10, onset to OUT 0.8, CRST to ready 1.2, gate-ON to ready 1.3, a
    // re-armed window of 0.5 and a held-cycle extension of 0.3 (ns). The recovery row adds a gap
    // extension of 0.4 ns that falls by e every 2 ns of gap.
    localparam real DEAD      = 10.0;
    localparam real TO_OUT    = 0.8;
    localparam real CRST_READ = 1.2;
    localparam real GATE_READ = 1.3;
    localparam real WINDOW    = 0.5;
    localparam real EXTENSION = 0.3;
    localparam real GAP_ADDED = 0.4;
    localparam real GAP_DECAY = 2.0;
    localparam real SLACK     = 0.02;     // ns

    logic gate = 1, crst = 0, photon = 0, late_photon = 0, out, onset, late_out, late_onset;
    int   failures = 0;

    pixel #(.TABLE(`TABLE), .CORNER("held"), .SEED(5)) dut (
        .gate(gate), .crst(crst), .photon(photon), .vcon(0.6), .photon_rate(0.0), .pdp(1.0),
        .dcr(0.0), .out(out), .onset(onset)
    );

    pixel #(.TABLE(`TABLE), .CORNER("recovery"), .SEED(5)) late (
        .gate(1'b1), .crst(1'b0), .photon(late_photon), .vcon(0.6), .photon_rate(0.0),
        .pdp(1.0), .dcr(0.0), .out(late_out), .onset(late_onset)
    );

    // RECORD
    localparam int ONSET = 0, RISE = 1, LATE_ONSET = 2;
    real edge_times [$];
    int  edge_kinds [$];

    always @(posedge onset) begin edge_times.push_back($realtime); edge_kinds.push_back(ONSET); end
    always @(posedge out)   begin edge_times.push_back($realtime); edge_kinds.push_back(RISE); end
    always @(posedge late_onset) begin
        edge_times.push_back($realtime);
        edge_kinds.push_back(LATE_ONSET);
    end

    `include "edge_checks.svh"

    task automatic arrive(real moment);
        at(moment);
        photon = 1;
        #0.01 photon = 0;
    endtask

    // The recovery row's pixel: a cycle 1 ns after ready runs 0.4 exp(-0.5) longer, which a
    // photon held to its ready shows. A held cycle takes its own extension and no gap extension.
    localparam real LATE_READY = 21.0 + DEAD + GAP_ADDED * $exp(-1.0 / GAP_DECAY);

    initial begin
        #10   late_photon = 1;
        #0.01 late_photon = 0;
        #10.99 late_photon = 1;
        #0.01 late_photon = 0;
        #(LATE_READY - 0.3 - $realtime) late_photon = 1;
        #0.01 late_photon = 0;
        #(LATE_READY + EXTENSION + DEAD - 0.2 - $realtime) late_photon = 1;
        #0.01 late_photon = 0;
    end

    initial begin
        // inside the window, then before the held cycle's own window, then after its end
        arrive(10);
        arrive(10 + DEAD - 0.3);
        arrive(20 + EXTENSION + DEAD - WINDOW - 0.1);
        arrive(20 + EXTENSION + DEAD + 0.05);

        // before the window
        arrive(50);
        arrive(50 + DEAD - WINDOW - 0.1);

        // inside the window, GATE low at ready
        arrive(80);
        arrive(80 + DEAD - 0.2);
        at(89.9);  gate = 0;
        at(95);    gate = 1;

        // inside the window of a ready that CRST brings, and before it
        arrive(110);
        at(113);   crst = 1;
        arrive(113 + CRST_READ - 0.3);
        at(115);   crst = 0;
        arrive(130);
        at(133);   crst = 1;
        arrive(133 + CRST_READ - WINDOW - 0.2);
        at(135);   crst = 0;

        // inside the window of a ready that gate-ON brings, and before it
        arrive(150);
        at(152);   gate = 0;
        at(170);   gate = 1;
        arrive(170 + GATE_READ - 0.3);
        at(190);   gate = 0;
        at(200);   gate = 1;
        arrive(200 + GATE_READ - WINDOW - 0.2);
        at(230);

        check();
        if (failures > 0) $fatal(1, "held_tb: %0d checks failed", failures);
        $display("PASS: re-armed window");
        $finish;
    end

    // CHECKS
    task automatic check;
        expect_one("onset of the first photon", ONSET, 10.0);
        expect_none("onset before the release", ONSET, 10.1, 10.0 + DEAD - 0.01);
        expect_one("held photon starts its cycle at ready", ONSET, 10.0 + DEAD);
        expect_one("held photon's pulse", RISE, 10.0 + DEAD + TO_OUT);
        expect_none("photon before the held cycle's window", ONSET, 20.1, 30.3);
        expect_one("held cycle ends after the extension", ONSET, 20.0 + EXTENSION + DEAD + 0.05);

        expect_one("onset before a lost photon", ONSET, 50.0);
        expect_none("photon before the window is lost", ONSET, 50.1, 75.0);
        expect_none("no pulse from a photon before the window", RISE, 51.0, 75.0);

        expect_one("onset before a gate-OFF", ONSET, 80.0);
        expect_none("held photon with GATE low at ready", ONSET, 80.1, 105.0);
        expect_none("no pulse with GATE low at ready", RISE, 81.0, 105.0);

        expect_one("onset before CRST", ONSET, 110.0);
        expect_one("held photon at a CRST ready", ONSET, 113.0 + CRST_READ);
        expect_one("onset before a CRST with an early photon", ONSET, 130.0);
        expect_none("photon before a CRST ready's window", ONSET, 130.1, 145.0);

        expect_one("onset before a long gate-OFF", ONSET, 150.0);
        expect_one("held photon at a gate-ON ready", ONSET, 170.0 + GATE_READ);
        expect_none("photon before a gate-ON ready's window", ONSET, 181.6, 229.0);

        expect_one("onset 1 ns after ready", LATE_ONSET, 21.0);
        expect_none("cycle lengthened by the gap", LATE_ONSET, 21.1, LATE_READY - 0.001);
        expect_one("held photon at the lengthened ready", LATE_ONSET, LATE_READY);
        expect_one("held cycle without the gap extension", LATE_ONSET,
                   LATE_READY + EXTENSION + DEAD);
    endtask

endmodule
