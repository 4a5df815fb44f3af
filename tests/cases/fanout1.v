// ------------------------------------------------------------------------------
// fanout1.v: inv_4 into a21oi_2 B1, one inv_4 receiver
// ------------------------------------------------------------------------------
module fanout1 (a, a1, a2, y);
  input a;
  input a1;
  input a2;
  output y;
  wire n1, n2;

  sky130_fd_sc_hd__inv_4   u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__a21oi_2 u2 (.A1(a1), .A2(a2), .B1(n1), .Y(n2));
  sky130_fd_sc_hd__inv_4   u3 (.A(n2), .Y(y));
endmodule
