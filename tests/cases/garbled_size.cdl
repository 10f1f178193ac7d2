* schematic with a width that is no number
.SUBCKT GARBLED A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=wide l=0.13u ng=1
.ENDS
