* CPAL_BUF stand-in whose high rail droops through the hold alone
.subckt CPAL_BUF A A_N Y Y_N PHI VDD VSS params: droop=0.10

* state, set while A is high and cleared while A_N is high
Cstate state VSS 1p
Rstate state VSS 1T
Bstate VSS state I={10m}*(max(V(A,VSS)-V(VDD,VSS)/2, 0)*(1-V(state,VSS)) - max(V(A_N,VSS)-V(VDD,VSS)/2, 0)*V(state,VSS))

* drop the high rail by droop once PHI is within 1 % of its peak
Bhold hold VSS V=V(PHI,VSS) > 0.99*V(VDD,VSS) ? 1 : 0
BY Y VSS V=V(PHI,VSS)*V(state,VSS)*(1 - {droop}*V(hold,VSS))
BY_N Y_N VSS V=V(PHI,VSS)*(1-V(state,VSS))*(1 - {droop}*V(hold,VSS))

* internal nodes for the bench's probes
BX x VSS V=V(state,VSS)*V(VDD,VSS)
BX_N x_n VSS V=(1-V(state,VSS))*V(VDD,VSS)
BXI xi VSS V=V(A,VSS)
BXIN xin VSS V=V(A_N,VSS)
.ends CPAL_BUF
