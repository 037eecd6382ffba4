// XOR2_X1 model for the views tests
`timescale 1ns/1ps
`celldefine
module XOR2_X1 (Y, A, B);
  output Y;
  input A;
  input B;

  xor (Y, A, B);
endmodule
`endcelldefine
