// INV_X1 model
`timescale 1ns/1ps
`celldefine
module INV_X1 (Y, A);
  output Y;
  input A;

  not (Y, A);

  // Written by scripts/specify.py from oxtrel_typ_3p30V_25C.lib; edit the Liberty, not these lines
  // Each delay is the cell_rise or cell_fall entry at the middle index point of each axis (the lower
  // of two middle points), the greatest where an arc has several timing groups, in the timescale unit
  specify
    // A to Y at input transition 0.4 ns, load 10 fF
    (A => Y) = (0.158842, 0.127426);
  endspecify
endmodule
`endcelldefine
