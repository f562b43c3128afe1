// ----------------------------------------------------------------------------
// apsel_demo.v    Demonstration block of the central cells
// ----------------------------------------------------------------------------

// Each bit is captured twice, and the C-element passes it on only where both
// copies agree, so a transient on one copy is held off the output stage.
module apsel_demo (clk, d, q);
  input        clk;
  input  [3:0] d;
  output [3:0] q;

  wire qa0, qb0, na0, nb0, agreed0;
  wire qa1, qb1, na1, nb1, agreed1;
  wire qa2, qb2, na2, nb2, agreed2;
  wire qa3, qb3, na3, nb3, agreed3;

  // Bit 0
  aplv_dffpg  capture_a0 (.D(d[0]), .CLK(clk), .Q(qa0));
  aplv_dffpg  capture_b0 (.D(d[0]), .CLK(clk), .Q(qb0));
  aplv_inv_s1 invert_a0  (.A(qa0), .Y(na0));
  aplv_inv_s1 invert_b0  (.A(qb0), .Y(nb0));
  aplv_celem  guard0     (.A(na0), .B(nb0), .Y(agreed0));
  aplv_dffpg  retime0    (.D(agreed0), .CLK(clk), .Q(q[0]));

  // Bit 1
  aplv_dffpg  capture_a1 (.D(d[1]), .CLK(clk), .Q(qa1));
  aplv_dffpg  capture_b1 (.D(d[1]), .CLK(clk), .Q(qb1));
  aplv_inv_s1 invert_a1  (.A(qa1), .Y(na1));
  aplv_inv_s1 invert_b1  (.A(qb1), .Y(nb1));
  aplv_celem  guard1     (.A(na1), .B(nb1), .Y(agreed1));
  aplv_dffpg  retime1    (.D(agreed1), .CLK(clk), .Q(q[1]));

  // Bit 2
  aplv_dffpg  capture_a2 (.D(d[2]), .CLK(clk), .Q(qa2));
  aplv_dffpg  capture_b2 (.D(d[2]), .CLK(clk), .Q(qb2));
  aplv_inv_s1 invert_a2  (.A(qa2), .Y(na2));
  aplv_inv_s1 invert_b2  (.A(qb2), .Y(nb2));
  aplv_celem  guard2     (.A(na2), .B(nb2), .Y(agreed2));
  aplv_dffpg  retime2    (.D(agreed2), .CLK(clk), .Q(q[2]));

  // Bit 3
  aplv_dffpg  capture_a3 (.D(d[3]), .CLK(clk), .Q(qa3));
  aplv_dffpg  capture_b3 (.D(d[3]), .CLK(clk), .Q(qb3));
  aplv_inv_s1 invert_a3  (.A(qa3), .Y(na3));
  aplv_inv_s1 invert_b3  (.A(qb3), .Y(nb3));
  aplv_celem  guard3     (.A(na3), .B(nb3), .Y(agreed3));
  aplv_dffpg  retime3    (.D(agreed3), .CLK(clk), .Q(q[3]));
endmodule
