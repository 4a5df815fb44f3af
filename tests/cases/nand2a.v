// ------------------------------------------------------------------------------
// nand2a.v: inv_4 into nand2_2 A, one inv_4 receiver
// ------------------------------------------------------------------------------
module nand2a (a, b, y);
  input a;
  input b;
  output y;
  wire n1, n2;

  sky130_fd_sc_hd__inv_4   u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__nand2_2 u2 (.A(n1), .B(b), .Y(n2));
  sky130_fd_sc_hd__inv_4   u3 (.A(n2), .Y(y));
endmodule
