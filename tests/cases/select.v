// ------------------------------------------------------------------------------
// select.v: inv_4 into mux2_1 select, one inv_4 receiver
// ------------------------------------------------------------------------------
module select (a0, a1, s, y);
  input a0;
  input a1;
  input s;
  output y;
  wire n1, n2;

  sky130_fd_sc_hd__inv_4   u1 (.A(s), .Y(n1));
  sky130_fd_sc_hd__mux2_1  u2 (.A0(a0), .A1(a1), .S(n1), .X(n2));
  sky130_fd_sc_hd__inv_4   u3 (.A(n2), .Y(y));
endmodule
