* AON_NOR whose hv pull-up is 10 nm too wide for its row
.SUBCKT AON_NOR A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MPA n1 A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 Y B n1 VDD sg13_hv_pmos m=1 w=0.65u l=0.4u ng=1
MNA Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB Y B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
