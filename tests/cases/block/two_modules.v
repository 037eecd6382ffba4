// Hierarchical netlist: every row cell, but inside a second module
module half (A,
    Y);
 input A;
 output Y;

 TAP PHY_EDGE_ROW_0_Left_0 ();
 FILL1 FILLER_0_3 ();
 FILL4 FILLER_0_4 ();
 INV_X1 u1 (.A(A),
    .Y(Y));
endmodule

module rowcells (A,
    Y);
 input A;
 output Y;

 half h1 (.A(A),
    .Y(Y));
endmodule
