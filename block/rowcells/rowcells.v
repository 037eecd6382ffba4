// Chain of INV_X1 for the block of every row cell

module rowcells (A, Y);
  input A;
  output Y;

  wire [11:1] n;

  INV_X1 u1 (.A(A), .Y(n[1]));
  INV_X1 u2 (.A(n[1]), .Y(n[2]));
  INV_X1 u3 (.A(n[2]), .Y(n[3]));
  INV_X1 u4 (.A(n[3]), .Y(n[4]));
  INV_X1 u5 (.A(n[4]), .Y(n[5]));
  INV_X1 u6 (.A(n[5]), .Y(n[6]));
  INV_X1 u7 (.A(n[6]), .Y(n[7]));
  INV_X1 u8 (.A(n[7]), .Y(n[8]));
  INV_X1 u9 (.A(n[8]), .Y(n[9]));
  INV_X1 u10 (.A(n[9]), .Y(n[10]));
  INV_X1 u11 (.A(n[10]), .Y(n[11]));
  INV_X1 u12 (.A(n[11]), .Y(Y));
endmodule
