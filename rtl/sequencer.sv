// Gate window and clock-driven reset of one Baoqen pixel, from the bench bit clock.
module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [1:0] mode,    // 0 free-running, 1 clock-driven, 2 time-gated, 3 off
    input  logic [1:0] width,   // gate-ON for width + 1 bits of each frame
    input  logic [1:0] phase,   // first gate-ON bit of the frame
    output logic       gate,
    output logic       crst
);

    localparam logic [1:0] FREE_RUNNING = 2'd0;
    localparam logic [1:0] CLOCK_DRIVEN = 2'd1;
    localparam logic [1:0] TIME_GATED   = 2'd2;

    // RESET SYNCHRONISER
    // rst_n asserts at once and releases on the second rising edge, so no flop sees it leave
    // near a clock edge.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // BIT COUNT
    // The first rising edge after the release starts bit 0 of the first frame.
    logic [1:0] bit_index;
    logic [1:0] next_bit;
    logic [1:0] window_offset;
    logic       in_window;
    logic       window_start;

    assign next_bit      = bit_index + 2'd1;
    assign window_offset = next_bit - phase;
    assign in_window     = window_offset <= width;
    assign window_start  = window_offset == 2'd0;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) bit_index <= 2'd3;
        else          bit_index <= next_bit;

    // GATE
    logic gate_next;

    always_comb
        case (mode)
            FREE_RUNNING, CLOCK_DRIVEN: gate_next = 1'b1;
            TIME_GATED:                 gate_next = in_window;
            default:                    gate_next = 1'b0;
        endcase

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) gate <= 1'b0;
        else          gate <= gate_next;

    // CRST
    // A rising-edge flop toggles at the start of each selected bit and a falling-edge flop
    // follows it half a bit later. Only one of the two changes at a time, so their XOR has
    // no glitch.
    logic pulse_select;
    logic rise_toggle;
    logic fall_toggle;

    always_comb
        case (mode)
            CLOCK_DRIVEN: pulse_select = 1'b1;
            TIME_GATED:   pulse_select = window_start;
            default:      pulse_select = 1'b0;
        endcase

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) rise_toggle <= 1'b0;
        else          rise_toggle <= rise_toggle ^ pulse_select;

    always_ff @(negedge clk or negedge reset_n)
        if (!reset_n) fall_toggle <= 1'b0;
        else          fall_toggle <= rise_toggle;

    assign crst = rise_toggle ^ fall_toggle;

endmodule
