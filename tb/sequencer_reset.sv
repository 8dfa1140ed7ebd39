// Reset test of the sequencer, on the RTL or on a gate-level netlist of it.
`timescale 1ns/1ps

module sequencer_reset;

    localparam real PERIOD = 20.0;
    localparam int  BITS_AFTER_RELEASE = 12;

    logic       clk = 1'b0;
    logic       rst_n = 1'bx;
    logic [1:0] mode = 2'bxx;
    logic [1:0] width = 2'bxx;
    logic [1:0] phase = 2'bxx;
    wire        gate;
    wire        crst;

    sequencer dut (.clk, .rst_n, .mode, .width, .phase, .gate, .crst);

    int unsigned unknown_outputs = 0;
    int unsigned samples = 0;

    // An output counts as unknown if it is X or Z, or, while rst_n is low, not at its reset value 0.
    // The reduction XOR stands in for $isunknown, which Icarus 13 gets wrong on a concatenation.
    task automatic sample(input string where);
        samples++;
        if ((^{gate, crst}) === 1'bx || (rst_n === 1'b0 && {gate, crst} !== 2'b00)) begin
            unknown_outputs++;
            if (unknown_outputs <= 20)
                $display("unknown output at %0.1f ns (%s): rst_n %b mode %b width %b phase %b gate %b crst %b",
                         $realtime, where, rst_n, mode, width, phase, gate, crst);
        end
    endtask

    task automatic half_bit();
        #(PERIOD / 2) clk = ~clk;
    endtask

    // Values driven on each static pin while rst_n is low
    logic [1:0] driven [8] = '{2'b00, 2'b01, 2'b10, 2'b11, 2'bxx, 2'bx0, 2'b1x, 2'bzz};

    initial begin
        // POWER-UP WITH THE CLOCK UNKNOWN
        clk = 1'bx;
        #(PERIOD / 4) rst_n = 1'b0;
        #(PERIOD / 4) sample("reset asserted, clk unknown");
        #(PERIOD) sample("reset asserted, clk unknown");
        clk = 1'b0;
        #(PERIOD / 2);

        // EVERY INPUT VALUE DURING RESET
        foreach (driven[m])
            foreach (driven[w])
                foreach (driven[p]) begin
                    {mode, width, phase} = {driven[m], driven[w], driven[p]};
                    half_bit();
                    #(PERIOD / 4) sample("reset, inputs swept");
                    #(PERIOD / 4);
                end

        // RELEASE IN EVERY LEGAL SETTING
        // rst_n leaves a quarter bit after a falling edge and returns mid-bit, while CRST may be high.
        for (int setting = 0; setting < 64; setting++) begin
            {mode, width, phase} = setting[5:0];
            if (clk) half_bit();
            repeat (4) begin
                half_bit();
                #(PERIOD / 4) sample("reset, before release");
                #(PERIOD / 4);
            end
            #(PERIOD / 4) rst_n = 1'b1;
            #(PERIOD / 4);
            repeat (2 * BITS_AFTER_RELEASE) begin
                #(PERIOD / 2 - 1.0) sample("after release");
                #(1.0) clk = ~clk;
            end
            #(PERIOD / 4) rst_n = 1'b0;
            #(PERIOD / 4 - 1.0) sample("reset asserted mid-bit");
            #(1.0);
        end

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish(0);
    end

endmodule
