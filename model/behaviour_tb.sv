// Self-checking test of the pixel model's cycle, CRST and GATE behaviour on a fixed dead time.
`timescale 1ns/1ps

`ifndef TABLE
`define TABLE "tests/cases/model_fixed.csv"
`endif

module behaviour_tb;

    // The fixed row: dead time 10, onset to DET 0.6 and to OUT 0.8, OUT falls 0.2 after the
    // end of a cycle, CRST to ready 1.2 and gate-ON to ready 1.3 (ns).
    localparam real DEAD      = 10.0;
    localparam real TO_OUT    = 0.8;
    localparam real OUT_FALL  = 0.2;
    localparam real CRST_READ = 1.2;
    localparam real GATE_READ = 1.3;
    localparam real FLOOD     = 1000.0;   // photons per ns, so a ready pixel fires within ps
    localparam real SLACK     = 0.02;     // ns

    logic gate = 1, crst = 0, out, onset;
    real  photon_rate = 0;
    int   failures = 0;

    pixel #(.TABLE(`TABLE), .CORNER("fixed"), .SEED(3)) dut (
        .gate(gate), .crst(crst), .photon(1'b0), .vcon(0.6), .photon_rate(photon_rate),
        .pdp(1.0), .dcr(0.0), .out(out), .onset(onset)
    );

    // RECORD
    localparam int ONSET = 0, RISE = 1, FALL = 2;
    real edge_times [$];
    int  edge_kinds [$];

    always @(posedge onset) begin edge_times.push_back($realtime); edge_kinds.push_back(ONSET); end
    always @(posedge out)   begin edge_times.push_back($realtime); edge_kinds.push_back(RISE); end
    always @(negedge out)   begin edge_times.push_back($realtime); edge_kinds.push_back(FALL); end

    `include "edge_checks.svh"

    initial begin
        // free-running: onsets at 5, 15, 25 and 35 ns, OUT after each
        at(5);     photon_rate = FLOOD;
        at(40);    photon_rate = 0;

        // CRST at 54 ns ends the hold-off of the onset at 50 ns
        at(50);    photon_rate = FLOOD;
        at(51);    photon_rate = 0;
        at(54);    crst = 1;
        at(54.5);  photon_rate = FLOOD;
        at(55.5);  photon_rate = 0;
                   crst = 0;

        // CRST before DET rises is lost
        at(70);    photon_rate = FLOOD;
        at(70.3);  crst = 1;
        at(70.5);  photon_rate = 0;
        at(72.5);  crst = 0;
        at(77);    photon_rate = FLOOD;
        at(81);    photon_rate = 0;

        // gate-OFF holds OUT and starts nothing, gate-ON after the hold-off is ready at 1.3 ns
        at(100);   photon_rate = FLOOD;
        at(101);   photon_rate = 0;
        at(103);   gate = 0;
        at(108);   photon_rate = FLOOD;
        at(130);   gate = 1;
        at(132);   photon_rate = 0;

        // GATE falling between the onset and DET leaves no pulse
        at(150);   photon_rate = FLOOD;
        at(150.1); photon_rate = 0;
        at(150.3); gate = 0;
        at(160);   gate = 1;

        // a short gate-OFF inside the hold-off leaves the end of the cycle where it was
        at(170);   photon_rate = FLOOD;
        at(171);   photon_rate = 0;
        at(172);   gate = 0;
        at(174);   gate = 1;
        at(176);   photon_rate = FLOOD;
        at(181);   photon_rate = 0;

        // CRST rising with GATE ends the hold-off at gate-ON
        at(194);   photon_rate = FLOOD;
        at(195);   photon_rate = 0;
        at(196);   gate = 0;
        at(198);   gate = 1;
                   crst = 1;
        at(198.5); photon_rate = FLOOD;
        at(200);   photon_rate = 0;
                   crst = 0;
        at(220);

        check();
        if (failures > 0) $fatal(1, "behaviour_tb: %0d checks failed", failures);
        $display("PASS: pixel model behaviour");
        $finish;
    end

    // CHECKS
    task automatic check;
        expect_one("first onset", ONSET, 5.0);
        expect_one("free-running", ONSET, 5.0 + DEAD);
        expect_one("free-running", ONSET, 5.0 + 2 * DEAD);
        expect_one("free-running", ONSET, 5.0 + 3 * DEAD);
        expect_one("OUT after onset", RISE, 5.0 + TO_OUT);
        expect_one("OUT after onset", RISE, 5.0 + DEAD + TO_OUT);
        expect_one("OUT falls after the cycle", FALL, 5.0 + DEAD + OUT_FALL);

        expect_one("onset before CRST", ONSET, 50.0);
        expect_one("onset after CRST", ONSET, 54.0 + CRST_READ);

        expect_one("onset before a lost CRST", ONSET, 70.0);
        expect_one("onset after a lost CRST", ONSET, 70.0 + DEAD);

        expect_one("onset before gate-OFF", ONSET, 100.0);
        expect_none("gate-OFF", ONSET, 100.1, 131.0);
        expect_none("OUT held in gate-OFF", FALL, 100.0, 131.0);
        expect_one("OUT falls after gate-ON", FALL, 130.0 + GATE_READ + OUT_FALL);
        expect_one("onset after gate-ON", ONSET, 130.0 + GATE_READ);

        expect_one("onset before GATE falls", ONSET, 150.0);
        expect_none("no OUT when GATE falls before DET", RISE, 150.0, 160.0);
        expect_none("gate-OFF after a lost pulse", ONSET, 150.1, 170.0);

        expect_one("onset before a short gate-OFF", ONSET, 170.0);
        expect_none("hold-off across a short gate-OFF", ONSET, 170.1, 180.0);
        expect_one("onset at the end of that hold-off", ONSET, 180.0);

        expect_one("onset before CRST with gate-ON", ONSET, 194.0);
        expect_none("gate-OFF before CRST with gate-ON", ONSET, 194.1, 199.2);
        expect_one("onset after CRST with gate-ON", ONSET, 198.0 + GATE_READ);
    endtask

endmodule
