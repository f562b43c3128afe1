// ----------------------------------------------------------------------------
// aplv_inv_s1.v    Stacked inverter behavioural model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps
`celldefine
module aplv_inv_s1 (A, Y);
  input  A;
  output Y;

  not (Y, A);
endmodule
`endcelldefine
