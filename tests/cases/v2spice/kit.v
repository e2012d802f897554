module sky130_fd_sc_hd__inv_1 (Y, A);
  output Y;
  input A;
endmodule
module sky130_fd_sc_hd__nand2_1 (Y, A, B);
  output Y;
  input A;
  input B;
endmodule
module sky130_fd_sc_hd__conb_1 (HI, LO);
  output HI;
  output LO;
endmodule
