* TAP schematic
.subckt TAP VDD VSS
*.PININFO VDD:B VSS:B
.ends TAP
