// INV_X1 model
`timescale 1ns/1ps
`celldefine
module INV_X1 (Y, A);
  output Y;
  input A;

  not (Y, A);
endmodule
`endcelldefine
