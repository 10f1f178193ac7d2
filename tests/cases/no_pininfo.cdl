* schematic whose port B has no direction
.SUBCKT NOPIN A B Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=1u l=0.13u ng=1
.ENDS
