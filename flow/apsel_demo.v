// ----------------------------------------------------------------------------
// apsel_demo.v    Demonstration block of the central cells
// ----------------------------------------------------------------------------

// Each bit is captured twice. The copies pass chains of three and of nine
// inverters, and a C-element passes the bit on only while both agree, so a
// transient shorter than six inverter delays on either copy is held off the
// output stage. Each output leaves as q and again through a filter of the
// same kind (qf). A tree of C-elements drives agree, which changes only once
// all four bits hold the same value, and then to its complement.
module apsel_demo (clk, d, q, qf, agree);
  input        clk;
  input  [3:0] d;
  output [3:0] q;
  output [3:0] qf;
  output       agree;

  wire qa0, qb0, na0, nb0, agreed0, nq0, dq0, a0_1, a0_2, b0_1, b0_2, b0_3, b0_4, b0_5, b0_6, b0_7, b0_8, q0_1, q0_2, q0_3, q0_4;
  wire qa1, qb1, na1, nb1, agreed1, nq1, dq1, a1_1, a1_2, b1_1, b1_2, b1_3, b1_4, b1_5, b1_6, b1_7, b1_8, q1_1, q1_2, q1_3, q1_4;
  wire qa2, qb2, na2, nb2, agreed2, nq2, dq2, a2_1, a2_2, b2_1, b2_2, b2_3, b2_4, b2_5, b2_6, b2_7, b2_8, q2_1, q2_2, q2_3, q2_4;
  wire qa3, qb3, na3, nb3, agreed3, nq3, dq3, a3_1, a3_2, b3_1, b3_2, b3_3, b3_4, b3_5, b3_6, b3_7, b3_8, q3_1, q3_2, q3_3, q3_4;
  wire agreed01, agreed23, agreed_all;

  // Bit 0
  aplv_dffpg  capture_a0 (.D(d[0]), .CLK(clk), .Q(qa0));
  aplv_dffpg  capture_b0 (.D(d[0]), .CLK(clk), .Q(qb0));
  aplv_inv_s1 delay_a0_1 (.A(qa0), .Y(a0_1));
  aplv_inv_s1 delay_a0_2 (.A(a0_1), .Y(a0_2));
  aplv_inv_s1 delay_a0_3 (.A(a0_2), .Y(na0));
  aplv_inv_s1 delay_b0_1 (.A(qb0), .Y(b0_1));
  aplv_inv_s1 delay_b0_2 (.A(b0_1), .Y(b0_2));
  aplv_inv_s1 delay_b0_3 (.A(b0_2), .Y(b0_3));
  aplv_inv_s1 delay_b0_4 (.A(b0_3), .Y(b0_4));
  aplv_inv_s1 delay_b0_5 (.A(b0_4), .Y(b0_5));
  aplv_inv_s1 delay_b0_6 (.A(b0_5), .Y(b0_6));
  aplv_inv_s1 delay_b0_7 (.A(b0_6), .Y(b0_7));
  aplv_inv_s1 delay_b0_8 (.A(b0_7), .Y(b0_8));
  aplv_inv_s1 delay_b0_9 (.A(b0_8), .Y(nb0));
  aplv_celem  guard0 (.A(na0), .B(nb0), .Y(agreed0));
  aplv_dffpg  retime0 (.D(agreed0), .CLK(clk), .Q(q[0]));
  aplv_inv_s1 invert_q0 (.A(q[0]), .Y(nq0));
  aplv_inv_s1 delay_q0_1 (.A(q[0]), .Y(q0_1));
  aplv_inv_s1 delay_q0_2 (.A(q0_1), .Y(q0_2));
  aplv_inv_s1 delay_q0_3 (.A(q0_2), .Y(q0_3));
  aplv_inv_s1 delay_q0_4 (.A(q0_3), .Y(q0_4));
  aplv_inv_s1 delay_q0_5 (.A(q0_4), .Y(dq0));
  aplv_celem  filter0 (.A(nq0), .B(dq0), .Y(qf[0]));

  // Bit 1
  aplv_dffpg  capture_a1 (.D(d[1]), .CLK(clk), .Q(qa1));
  aplv_dffpg  capture_b1 (.D(d[1]), .CLK(clk), .Q(qb1));
  aplv_inv_s1 delay_a1_1 (.A(qa1), .Y(a1_1));
  aplv_inv_s1 delay_a1_2 (.A(a1_1), .Y(a1_2));
  aplv_inv_s1 delay_a1_3 (.A(a1_2), .Y(na1));
  aplv_inv_s1 delay_b1_1 (.A(qb1), .Y(b1_1));
  aplv_inv_s1 delay_b1_2 (.A(b1_1), .Y(b1_2));
  aplv_inv_s1 delay_b1_3 (.A(b1_2), .Y(b1_3));
  aplv_inv_s1 delay_b1_4 (.A(b1_3), .Y(b1_4));
  aplv_inv_s1 delay_b1_5 (.A(b1_4), .Y(b1_5));
  aplv_inv_s1 delay_b1_6 (.A(b1_5), .Y(b1_6));
  aplv_inv_s1 delay_b1_7 (.A(b1_6), .Y(b1_7));
  aplv_inv_s1 delay_b1_8 (.A(b1_7), .Y(b1_8));
  aplv_inv_s1 delay_b1_9 (.A(b1_8), .Y(nb1));
  aplv_celem  guard1 (.A(na1), .B(nb1), .Y(agreed1));
  aplv_dffpg  retime1 (.D(agreed1), .CLK(clk), .Q(q[1]));
  aplv_inv_s1 invert_q1 (.A(q[1]), .Y(nq1));
  aplv_inv_s1 delay_q1_1 (.A(q[1]), .Y(q1_1));
  aplv_inv_s1 delay_q1_2 (.A(q1_1), .Y(q1_2));
  aplv_inv_s1 delay_q1_3 (.A(q1_2), .Y(q1_3));
  aplv_inv_s1 delay_q1_4 (.A(q1_3), .Y(q1_4));
  aplv_inv_s1 delay_q1_5 (.A(q1_4), .Y(dq1));
  aplv_celem  filter1 (.A(nq1), .B(dq1), .Y(qf[1]));

  // Bit 2
  aplv_dffpg  capture_a2 (.D(d[2]), .CLK(clk), .Q(qa2));
  aplv_dffpg  capture_b2 (.D(d[2]), .CLK(clk), .Q(qb2));
  aplv_inv_s1 delay_a2_1 (.A(qa2), .Y(a2_1));
  aplv_inv_s1 delay_a2_2 (.A(a2_1), .Y(a2_2));
  aplv_inv_s1 delay_a2_3 (.A(a2_2), .Y(na2));
  aplv_inv_s1 delay_b2_1 (.A(qb2), .Y(b2_1));
  aplv_inv_s1 delay_b2_2 (.A(b2_1), .Y(b2_2));
  aplv_inv_s1 delay_b2_3 (.A(b2_2), .Y(b2_3));
  aplv_inv_s1 delay_b2_4 (.A(b2_3), .Y(b2_4));
  aplv_inv_s1 delay_b2_5 (.A(b2_4), .Y(b2_5));
  aplv_inv_s1 delay_b2_6 (.A(b2_5), .Y(b2_6));
  aplv_inv_s1 delay_b2_7 (.A(b2_6), .Y(b2_7));
  aplv_inv_s1 delay_b2_8 (.A(b2_7), .Y(b2_8));
  aplv_inv_s1 delay_b2_9 (.A(b2_8), .Y(nb2));
  aplv_celem  guard2 (.A(na2), .B(nb2), .Y(agreed2));
  aplv_dffpg  retime2 (.D(agreed2), .CLK(clk), .Q(q[2]));
  aplv_inv_s1 invert_q2 (.A(q[2]), .Y(nq2));
  aplv_inv_s1 delay_q2_1 (.A(q[2]), .Y(q2_1));
  aplv_inv_s1 delay_q2_2 (.A(q2_1), .Y(q2_2));
  aplv_inv_s1 delay_q2_3 (.A(q2_2), .Y(q2_3));
  aplv_inv_s1 delay_q2_4 (.A(q2_3), .Y(q2_4));
  aplv_inv_s1 delay_q2_5 (.A(q2_4), .Y(dq2));
  aplv_celem  filter2 (.A(nq2), .B(dq2), .Y(qf[2]));

  // Bit 3
  aplv_dffpg  capture_a3 (.D(d[3]), .CLK(clk), .Q(qa3));
  aplv_dffpg  capture_b3 (.D(d[3]), .CLK(clk), .Q(qb3));
  aplv_inv_s1 delay_a3_1 (.A(qa3), .Y(a3_1));
  aplv_inv_s1 delay_a3_2 (.A(a3_1), .Y(a3_2));
  aplv_inv_s1 delay_a3_3 (.A(a3_2), .Y(na3));
  aplv_inv_s1 delay_b3_1 (.A(qb3), .Y(b3_1));
  aplv_inv_s1 delay_b3_2 (.A(b3_1), .Y(b3_2));
  aplv_inv_s1 delay_b3_3 (.A(b3_2), .Y(b3_3));
  aplv_inv_s1 delay_b3_4 (.A(b3_3), .Y(b3_4));
  aplv_inv_s1 delay_b3_5 (.A(b3_4), .Y(b3_5));
  aplv_inv_s1 delay_b3_6 (.A(b3_5), .Y(b3_6));
  aplv_inv_s1 delay_b3_7 (.A(b3_6), .Y(b3_7));
  aplv_inv_s1 delay_b3_8 (.A(b3_7), .Y(b3_8));
  aplv_inv_s1 delay_b3_9 (.A(b3_8), .Y(nb3));
  aplv_celem  guard3 (.A(na3), .B(nb3), .Y(agreed3));
  aplv_dffpg  retime3 (.D(agreed3), .CLK(clk), .Q(q[3]));
  aplv_inv_s1 invert_q3 (.A(q[3]), .Y(nq3));
  aplv_inv_s1 delay_q3_1 (.A(q[3]), .Y(q3_1));
  aplv_inv_s1 delay_q3_2 (.A(q3_1), .Y(q3_2));
  aplv_inv_s1 delay_q3_3 (.A(q3_2), .Y(q3_3));
  aplv_inv_s1 delay_q3_4 (.A(q3_3), .Y(q3_4));
  aplv_inv_s1 delay_q3_5 (.A(q3_4), .Y(dq3));
  aplv_celem  filter3 (.A(nq3), .B(dq3), .Y(qf[3]));

  // Completion tree
  aplv_celem  tree01 (.A(agreed0), .B(agreed1), .Y(agreed01));
  aplv_celem  tree23 (.A(agreed2), .B(agreed3), .Y(agreed23));
  aplv_celem  tree_all (.A(agreed01), .B(agreed23), .Y(agreed_all));
  aplv_inv_s1 invert_all (.A(agreed_all), .Y(agree));
endmodule
