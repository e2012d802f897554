/* a gate-level netlist in the form that Yosys writes */
module top(A, B, Y, Q);
  input A;
  wire A;
  input B;
  wire B;
  output Y;
  wire Y;
  output [1:0] Q;
  wire [1:0] Q;
  wire _0_;
  // pins given out of the kit's order
  sky130_fd_sc_hd__nand2_1 _1_ (
    .Y(_0_),
    .B(B),
    .A(A)
  );
  sky130_fd_sc_hd__inv_1 _2_ (
    .Y(Y),
    .A(_0_)
  );
  sky130_fd_sc_hd__inv_1 \u3.x  (
    .A(Q[1]),
    .Y(Q[0])
  );
  assign Q[1] = 1'b1;
endmodule
