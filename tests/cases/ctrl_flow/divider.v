// Ripple divider for the timing tests
module divider_case (ring, rst_n, tick);
  input ring;
  input rst_n;
  output tick;
  wire q0, d0, q1, d1, c2, q2, q2_n, c3, q3, d3;

  // posedge stage on the ring
  sky130_fd_sc_hd__dfrtp_1 stage0 (.CLK(ring), .D(d0), .RESET_B(rst_n), .Q(q0));
  sky130_fd_sc_hd__inv_1 back0 (.A(q0), .Y(d0));

  // negedge stage on the stage before
  sky130_fd_sc_hd__dfrtn_1 stage1 (.CLK_N(q0), .D(d1), .RESET_B(rst_n), .Q(q1));
  sky130_fd_sc_hd__inv_1 back1 (.A(q1), .Y(d1));

  // posedge stage behind an inverter, passing on its Q_N
  sky130_fd_sc_hd__inv_1 flip1 (.A(q1), .Y(c2));
  sky130_fd_sc_hd__dfxbp_1 stage2 (.CLK(c2), .D(q2_n), .Q(q2), .Q_N(q2_n));

  // posedge stage behind a buffer
  sky130_fd_sc_hd__buf_1 pass2 (.A(q2_n), .X(c3));
  sky130_fd_sc_hd__dfrtp_1 stage3 (.CLK(c3), .D(d3), .RESET_B(rst_n), .Q(q3));
  sky130_fd_sc_hd__inv_1 back3 (.A(q3), .Y(d3));
  sky130_fd_sc_hd__buf_1 drive (.A(q3), .X(tick));
endmodule
