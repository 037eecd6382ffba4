// Copy of the routed rowcells netlist (6_final_cells.v) with a kit buffer on output Y
module rowcells (A,
    Y);
 input A;
 output Y;

 wire [11:0] n;
 wire y_core;

 FILL4 FILLER_0_17 ();
 FILL4 FILLER_0_21 ();
 FILL4 FILLER_0_25 ();
 FILL4 FILLER_0_29 ();
 FILL4 FILLER_0_3 ();
 FILL1 FILLER_0_33 ();
 FILL1 FILLER_0_34 ();
 FILL1 FILLER_0_7 ();
 FILL1 FILLER_1_11 ();
 FILL1 FILLER_1_12 ();
 FILL1 FILLER_1_13 ();
 FILL4 FILLER_1_20 ();
 FILL4 FILLER_1_24 ();
 FILL4 FILLER_1_28 ();
 FILL4 FILLER_1_3 ();
 FILL4 FILLER_1_32 ();
 FILL1 FILLER_1_36 ();
 FILL1 FILLER_1_37 ();
 FILL4 FILLER_1_7 ();
 FILL4 FILLER_2_3 ();
 FILL4 FILLER_2_30 ();
 FILL1 FILLER_2_34 ();
 FILL1 FILLER_2_7 ();
 FILL1 FILLER_2_8 ();
 TAP PHY_EDGE_ROW_0_Left_3 ();
 TAP PHY_EDGE_ROW_0_Right_0 ();
 TAP PHY_EDGE_ROW_1_Left_4 ();
 TAP PHY_EDGE_ROW_1_Right_1 ();
 TAP PHY_EDGE_ROW_2_Left_5 ();
 TAP PHY_EDGE_ROW_2_Right_2 ();
 TAP TAP_TAPCELL_ROW_0_6 ();
 TAP TAP_TAPCELL_ROW_2_7 ();
 INV_X1 u1 (.A(A),
    .Y(n[1]));
 INV_X1 u10 (.A(n[9]),
    .Y(n[10]));
 INV_X1 u11 (.A(n[10]),
    .Y(n[11]));
 INV_X1 u12 (.A(n[11]),
    .Y(y_core));
 INV_X1 u2 (.A(n[1]),
    .Y(n[2]));
 INV_X1 u3 (.A(n[2]),
    .Y(n[3]));
 INV_X1 u4 (.A(n[3]),
    .Y(n[4]));
 INV_X1 u5 (.A(n[4]),
    .Y(n[5]));
 INV_X1 u6 (.A(n[5]),
    .Y(n[6]));
 INV_X1 u7 (.A(n[6]),
    .Y(n[7]));
 INV_X1 u8 (.A(n[7]),
    .Y(n[8]));
 INV_X1 u9 (.A(n[8]),
    .Y(n[9]));
 sg13g2_buf_1 output1 (.A(y_core),
    .X(Y));
endmodule
