// Icarus trace of the sequencer, to be compared with its SPICE netlist.
`timescale 1ns/1ps

module sequencer_spice_tb;

    real bit_ns, clock_start_ns, release_ns, stop_ns;
    int  mode_value, width_value, phase_value;

    logic       clk = 1'b0;
    logic       rst_n;
    logic [1:0] mode, width, phase;
    logic       gate, crst;

    sequencer dut (.clk, .rst_n, .mode, .width, .phase, .gate, .crst);

    // SETTINGS
    initial begin
        if (!($value$plusargs("bit=%f", bit_ns) && $value$plusargs("clock_start=%f", clock_start_ns)
              && $value$plusargs("release=%f", release_ns) && $value$plusargs("stop=%f", stop_ns)
              && $value$plusargs("mode=%d", mode_value) && $value$plusargs("width=%d", width_value)
              && $value$plusargs("phase=%d", phase_value)))
            $fatal(1, "missing plusarg: bit clock_start release stop mode width phase");
        mode  = mode_value[1:0];
        width = width_value[1:0];
        phase = phase_value[1:0];
    end

    // RESET AND CLOCK
    // rst_n goes low 1 ps in, so that every flop sees its falling edge.
    initial begin
        #0.001 rst_n = 1'b0;
        #(release_ns - 0.001) rst_n = 1'b1;
    end

    initial begin
        #(clock_start_ns);
        forever begin
            clk = 1'b1;
            #(bit_ns / 2) clk = 1'b0;
            #(bit_ns / 2);
        end
    end

    // TRACE
    always @(gate) $display("gate %.3f %b", $realtime, gate);
    always @(crst) $display("crst %.3f %b", $realtime, crst);

    initial begin
        #(stop_ns);
        $display("end %.3f", $realtime);
        $finish(0);
    end

endmodule
