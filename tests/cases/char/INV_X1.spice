* INV_X1, extracted by Magic (a copy for the characteriser's tests)
.subckt INV_X1 A Y VDD VSS
X0 Y A VSS VSS sg13_hv_nmos ad=0.308p pd=2.37u as=0.308p ps=2.37u w=0.8u l=0.45u pre_layout=0
X1 Y A VDD VDD sg13_hv_pmos ad=0.7175p pd=4.32u as=0.7175p ps=4.32u w=1.75u l=0.4u pre_layout=0
Cw0 A VDD 5.177e-17
Cw1 A VDD 1.7432e-16
Cw2 A VSS 4.859e-17
Cw3 A VSS 2.3426e-16
Cw4 A Y 3.1556e-16
Cw5 A untied_substrate 2.4115e-16
Cw6 VDD VSS 3.23e-18
Cw7 VDD VSS 5.29e-18
Cw8 VDD VSS 6.69e-18
Cw9 VDD Y 3.303e-17
Cw10 VDD Y 1.0723e-16
Cw11 VDD untied_substrate 1.8376e-16
Cw12 VSS Y 2.853e-17
Cw13 VSS Y 3.882e-17
Cw14 VSS untied_substrate 1.3602e-16
Cw15 Y untied_substrate 2.1277e-16
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends INV_X1
