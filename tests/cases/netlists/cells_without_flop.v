module sky130_fd_sc_hd__nand2_1 (Y, A, B);
    output Y;
    input  A;
    input  B;
endmodule

module sky130_fd_sc_hd__a21oi_1 (Y, A1, A2, B1);
    output Y;
    input  A1;
    input  A2;
    input  B1;
endmodule

module sky130_fd_sc_hd__conb_1 (HI, LO);
    output HI;
    output LO;
endmodule

module sky130_fd_sc_hd__inv_1 (Y, A);
    output Y;
    input  A;
endmodule
