// Routed netlist cut short inside an instance
module rowcells (A,
    Y);
 input A;
 output Y;

 wire n;

 TAP PHY_EDGE_ROW_0_Left_0 ();
 FILL1 FILLER_0_3 ();
 FILL4 FILLER_0_4 ();
 INV_X1 u1 (.A(A),
    .Y(n);
 INV_X1 u2 (.A(n),
    .Y(Y));
 TAP PHY_EDGE_ROW_0_Right_0 ();
endmodule
