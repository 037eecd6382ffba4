// One inverter between two ports
module one_inverter (A, Y);
  input A;
  output Y;

  INV_X1 u1 (.A(A), .Y(Y));
endmodule
