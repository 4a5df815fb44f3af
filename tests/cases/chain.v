// ------------------------------------------------------------------------------
// chain.v: gate chain with fanouts 1, 2, 4 and 5, in hd cells
// ------------------------------------------------------------------------------
module chain (a, b, c, d, e, s, y);
  input a;
  input b;
  input c;
  input d;
  input e;
  input s;
  output y;
  wire n1, n2, n3, n4, n5;
  wire q2, q3a, q3b, q3c, q4a, q4b, q4c, q4d;

  // Path
  sky130_fd_sc_hd__inv_4    u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__nand2_2  u2 (.A(n1), .B(b), .Y(n2));
  sky130_fd_sc_hd__a21oi_2  u3 (.A1(c), .A2(d), .B1(n2), .Y(n3));
  sky130_fd_sc_hd__mux2_1   u4 (.A0(n3), .A1(e), .S(s), .X(n4));
  sky130_fd_sc_hd__buf_8    u5 (.A(n4), .X(n5));
  sky130_fd_sc_hd__clkbuf_16 u6 (.A(n5), .X(y));

  // Side loads
  sky130_fd_sc_hd__inv_4    l2  (.A(n2), .Y(q2));
  sky130_fd_sc_hd__inv_4    l3a (.A(n3), .Y(q3a));
  sky130_fd_sc_hd__inv_4    l3b (.A(n3), .Y(q3b));
  sky130_fd_sc_hd__inv_4    l3c (.A(n3), .Y(q3c));
  sky130_fd_sc_hd__inv_4    l4a (.A(n4), .Y(q4a));
  sky130_fd_sc_hd__inv_4    l4b (.A(n4), .Y(q4b));
  sky130_fd_sc_hd__inv_4    l4c (.A(n4), .Y(q4c));
  sky130_fd_sc_hd__inv_4    l4d (.A(n4), .Y(q4d));
endmodule
