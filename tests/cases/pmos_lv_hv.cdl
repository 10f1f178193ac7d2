* lv PMOS with fingers and a multiple, beside hv PMOS that Magic lists apart
.SUBCKT PMOS_MIX A B Z VDD VSS
*.PININFO A:I B:I Z:O VDD:B VSS:B
MPA Z A VDD VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=2
MPB Z B VDD VDD sg13_lv_pmos m=2 w=0.75u l=0.13u ng=1
MPC Z A VDD VDD sg13_hv_pmos m=1 w=1.0u l=0.4u ng=1
MPD Z B VDD VDD sg13_hv_pmos m=1 w=2.0u l=0.4u ng=2
MNA Z A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
.ENDS
