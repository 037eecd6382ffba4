* FILL4 schematic
.subckt FILL4 VDD VSS
*.PININFO VDD:B VSS:B
.ends FILL4
