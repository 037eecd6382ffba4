* FILL1 schematic
.subckt FILL1 VDD VSS
*.PININFO VDD:B VSS:B
.ends FILL1
