* CPAL_BUF schematic
.subckt CPAL_BUF A A_N Y Y_N PHI VDD VSS
*.PININFO A:I A_N:I Y:O Y_N:O PHI:I VDD:B VSS:B
* input pass network
XN1 XI A A VSS sg13_hv_nmos m=1 w=0.50u l=0.45u ng=1
XN2 XI A_N A VSS sg13_hv_nmos m=1 w=0.50u l=0.45u ng=1
XN3 XIN A_N A_N VSS sg13_hv_nmos m=1 w=0.50u l=0.45u ng=1
XN4 XIN A A_N VSS sg13_hv_nmos m=1 w=0.50u l=0.45u ng=1
* isolation of the bootstrapped nodes
XN9 X VDD XI VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
XN10 X_N VDD XIN VSS sg13_hv_nmos m=1 w=0.45u l=0.45u ng=1
* output transmission gates
XN5 Y X PHI VSS sg13_hv_nmos m=1 w=1.35u l=0.45u ng=1
XN6 Y_N X_N PHI VSS sg13_hv_nmos m=1 w=1.35u l=0.45u ng=1
XP1 Y Y_N PHI VDD sg13_hv_pmos m=1 w=1.50u l=0.40u ng=1
XP2 Y_N Y PHI VDD sg13_hv_pmos m=1 w=1.50u l=0.40u ng=1
* output clamps
XN7 Y Y_N VSS VSS sg13_hv_nmos m=1 w=0.50u l=0.45u ng=1
XN8 Y_N Y VSS VSS sg13_hv_nmos m=1 w=0.50u l=0.45u ng=1
.ends CPAL_BUF
