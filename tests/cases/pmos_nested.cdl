* inverter placed inside another cell, which the Magic row count refuses
.SUBCKT INV A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
.ENDS
.SUBCKT BUF A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XI0 A N VDD VSS INV
XI1 N Y VDD VSS INV
.ENDS
