* INV_X1 schematic
.subckt INV_X1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XMN Y A VSS VSS sg13_hv_nmos m=1 w=0.80u l=0.45u ng=1
XMP Y A VDD VDD sg13_hv_pmos m=1 w=1.75u l=0.40u ng=1
.ends INV_X1
