// ------------------------------------------------------------------------------
// fanout8.v: inv_4 into nand2_2, eight inv_4 receivers
// ------------------------------------------------------------------------------
module fanout8 (a, b, y);
  input a;
  input b;
  output y;
  wire n1, n2;
  wire q2, q3, q4, q5, q6, q7, q8;

  sky130_fd_sc_hd__inv_4   u1 (.A(a), .Y(n1));
  sky130_fd_sc_hd__nand2_2 u2 (.A(n1), .B(b), .Y(n2));

  // Receivers, the first one timed to the port
  sky130_fd_sc_hd__inv_4   r1 (.A(n2), .Y(y));
  sky130_fd_sc_hd__inv_4   r2 (.A(n2), .Y(q2));
  sky130_fd_sc_hd__inv_4   r3 (.A(n2), .Y(q3));
  sky130_fd_sc_hd__inv_4   r4 (.A(n2), .Y(q4));
  sky130_fd_sc_hd__inv_4   r5 (.A(n2), .Y(q5));
  sky130_fd_sc_hd__inv_4   r6 (.A(n2), .Y(q6));
  sky130_fd_sc_hd__inv_4   r7 (.A(n2), .Y(q7));
  sky130_fd_sc_hd__inv_4   r8 (.A(n2), .Y(q8));
endmodule
