* PROBE_AOI21 schematic
.subckt PROBE_AOI21 A1 A2 B Y VDD VSS
*.PININFO A1:I A2:I B:I Y:O VDD:B VSS:B
XMN1 Y A1 n1 VSS sg13_hv_nmos m=1 w=0.80u l=0.45u ng=1
XMN2 n1 A2 VSS VSS sg13_hv_nmos m=1 w=0.80u l=0.45u ng=1
XMN3 Y B VSS VSS sg13_hv_nmos m=1 w=0.80u l=0.45u ng=1
XMP1 n2 A1 VDD VDD sg13_hv_pmos m=1 w=1.75u l=0.40u ng=1
XMP2 n2 A2 VDD VDD sg13_hv_pmos m=1 w=1.75u l=0.40u ng=1
XMP3 Y B n2 VDD sg13_hv_pmos m=1 w=1.75u l=0.40u ng=1
.ends PROBE_AOI21
