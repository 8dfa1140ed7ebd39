module flop(clk, q, sel, rst_n);
  input clk;
  wire clk;
  output q;
  wire q;
  input [1:0] sel;
  wire [1:0] sel;
  input rst_n;
  wire rst_n;
  wire d;
  wire held;
  wire high;
  wire low;
  wire spare;
  wire spare_out;
  wire xload_X_open;
  sky130_fd_sc_hd__nand2_1 _0_ (
    .A(sel[1]),
    .B(1'b1),
    .Y(d)
  );
  sky130_fd_sc_hd__dfrtp_1 _1_ (
    .Q(held),
    .RESET_B(rst_n),
    .D(d),
    .CLK(clk)
  );
  sky130_fd_sc_hd__a21oi_1 _2_ (
    .A1(sel[0]),
    .A2(high),
    .B1(1'b0),
    .Y(low)
  );
  sky130_fd_sc_hd__conb_1 _3_ (
    .HI(high),
    .LO(spare)
  );
  sky130_fd_sc_hd__inv_1 _4_ (
    .A(spare),
    .Y(spare_out)
  );
  sky130_fd_sc_hd__clkbuf_1 load (
    .A(clk)
  );
  assign q = held;
endmodule
