// NAND2_X1 model for the views tests
`timescale 1ns/1ps
`celldefine
module NAND2_X1 (Y, A, B);
  output Y;
  input A, B;

  nand (Y, A, B);
endmodule
`endcelldefine
