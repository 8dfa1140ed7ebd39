// Self-checking testbench of the sequencer driving the pixel model.
`timescale 1ns/1ps

`ifndef PIXEL_TABLE
`define PIXEL_TABLE "model/corners.csv"
`endif

module sequencer_bench;

    localparam int  FRAMES = 6;
    localparam int  START_EDGE = 3;         // two synchroniser edges after the rst_n release, then bit 0
    localparam real ONSET_TO_OUT_MAX = 1.5; // ns, the specification's onset limit
    localparam int  REPORTED = 20;

    // STIMULUS
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic [1:0] mode = 2'd0;
    logic [1:0] width = 2'd0;
    logic [1:0] phase = 2'd0;
    wire        gate;
    wire        crst;
    real        period = 4.0;

    real vcon = 0.2;
    real photon_rate = 1.0;                 // photons per ns
    real pdp = 0.5;
    real dcr = 0.01;                        // counts per ns
    wire out;
    wire onset;

    sequencer sequencer (.clk, .rst_n, .mode, .width, .phase, .gate, .crst);

    pixel #(.TABLE(`PIXEL_TABLE), .CORNER("tt"), .SEED(1)) pixel (
        .gate, .crst, .photon(1'b0), .vcon, .photon_rate, .pdp, .dcr, .out, .onset
    );

    // FAILURE LOG
    int unsigned failures = 0;
    int unsigned checks = 0;

    task automatic check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            if (failures <= REPORTED)
                $display("FAIL at %0.3f ns, period %0.1f mode %0d width %0d phase %0d: %s",
                         $realtime, period, mode, width, phase, what);
        end
    endtask

    // BIT COUNT
    // Counted from clk and rst_n alone, so the expected window never comes from the sequencer.
    int  edges = 0;
    real rise_time = -1.0;
    real fall_time = -1.0;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) edges <= 0;
        else        edges <= edges + 1;

    always @(posedge clk) rise_time = $realtime;
    always @(negedge clk) fall_time = $realtime;

    function automatic int bit_number();
        return edges - START_EDGE;
    endfunction

    function automatic bit expected_gate(input int number);
        if (number < 0) return 1'b0;
        case (mode)
            2'd0, 2'd1: return 1'b1;
            2'd2:       return 2'(number - phase) <= width;
            default:    return 1'b0;
        endcase
    endfunction

    function automatic bit expected_pulse(input int number);
        if (number < 0) return 1'b0;
        case (mode)
            2'd1:    return 1'b1;
            2'd2:    return 2'(number - phase) == 2'd0;
            default: return 1'b0;
        endcase
    endfunction

    // EDGE MONITORS
    // GATE moves only at a rising edge of clk, CRST rises only there and falls only at a falling edge.
    int crst_rises = 0;

    always @(gate)
        if (rst_n === 1'b1)
            check($realtime == rise_time, $sformatf("GATE moved to %b away from a rising edge", gate));

    always @(posedge crst) begin
        crst_rises++;
        check($realtime == rise_time, "CRST rose away from a rising edge");
    end

    always @(negedge crst)
        if (rst_n === 1'b1)
            check($realtime == fall_time, "CRST fell away from a falling edge");

    // COUNTS
    // Each OUT rise is matched to the latest unused onset within the onset limit, which must have
    // found GATE high.
    real onset_times [$];
    bit  onset_gates [$];
    int  counts = 0;
    int  onsets = 0;

    always @(posedge onset) begin
        onsets++;
        onset_times.push_back($realtime);
        onset_gates.push_back(gate === 1'b1);
        check(gate === 1'b1, "avalanche onset while GATE is low");
    end

    always @(posedge out) begin
        int match;
        counts++;
        match = -1;
        foreach (onset_times[i])
            if (onset_times[i] <= $realtime && $realtime - onset_times[i] <= ONSET_TO_OUT_MAX)
                match = i;
        check(match >= 0, "OUT rose with no onset before it");
        if (match >= 0) begin
            check(onset_gates[match], "count from an onset in gate-OFF");
            onset_times.delete(match);
            onset_gates.delete(match);
        end
        while (onset_times.size() > 0 && $realtime - onset_times[0] > ONSET_TO_OUT_MAX) begin
            void'(onset_times.pop_front());
            void'(onset_gates.pop_front());
        end
    end

    // ONE SETTING
    // It starts and ends at the time of a rising edge, with clk low.
    task automatic run_setting(input int setting);
        int frame_on;
        int counts_before;
        int onsets_before;

        // reset, static pins changed, then the clock
        #(period / 4) rst_n = 1'b0;
        {mode, width, phase} = setting[5:0];
        #(3 * period / 4);
        repeat (4) begin
            clk = 1'b1;
            #(period / 4) check(gate === 1'b0 && crst === 1'b0, "GATE or CRST not low in reset");
            #(period / 4) clk = 1'b0;
            #(period / 2);
        end

        // release a quarter bit after a falling edge, then the synchroniser's edges
        clk = 1'b1;
        #(period / 2) clk = 1'b0;
        #(period / 4) rst_n = 1'b1;
        #(period / 4);
        counts_before = counts;
        onsets_before = onsets;
        while (edges < START_EDGE - 1) begin
            clk = 1'b1;
            #(period / 4) check(gate === 1'b0 && crst === 1'b0, "GATE or CRST high before bit 0");
            #(period / 4) clk = 1'b0;
            #(period / 2);
        end

        // bits
        frame_on = 0;
        for (int number = 0; number < 4 * FRAMES; number++) begin
            crst_rises = 0;
            clk = 1'b1;
            #(period / 4);
            check(bit_number() == number, "bench bit count lost");
            check(gate === expected_gate(number), $sformatf("GATE %b in bit %0d, first quarter", gate, number));
            check(crst === expected_pulse(number), $sformatf("CRST %b after the start of bit %0d", crst, number));
            #(period / 4) clk = 1'b0;
            #(period / 4);
            check(gate === expected_gate(number), $sformatf("GATE %b in bit %0d, third quarter", gate, number));
            check(crst === 1'b0, $sformatf("CRST still high after the middle of bit %0d", number));
            #(period / 4);
            check(crst_rises == int'(expected_pulse(number)),
                  $sformatf("%0d CRST rises in bit %0d", crst_rises, number));
            frame_on += (gate === 1'b1);
            if (number % 4 == 3) begin
                check(frame_on == (mode == 2'd2 ? width + 1 : (mode == 2'd3 ? 0 : 4)),
                      $sformatf("GATE on for %0d bits of frame %0d", frame_on, number / 4));
                frame_on = 0;
            end
        end

        // the model counts in every mode that opens the gate, and never in mode 3
        if (mode == 2'd3) check(onsets == onsets_before, "onset with GATE held low");
        else              check(counts > counts_before, "no count in a setting with GATE on");
    endtask

    // RUN
    // Clock periods of 4, 7, 12.5 and 20 ns
    initial begin
        for (int p = 0; p < 4; p++) begin
            period = p == 0 ? 4.0 : (p == 1 ? 7.0 : (p == 2 ? 12.5 : 20.0));
            for (int setting = 0; setting < 64; setting++)
                run_setting(setting);
        end
        $display("checks = %0d", checks);
        $display("counts = %0d", counts);
        $display("failures = %0d", failures);
        $finish(0);
    end

endmodule
