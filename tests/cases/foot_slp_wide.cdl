* footer whose fingers are 10 nm too wide for the NWell-free span
.SUBCKT FOOT_SLP SC VGND VDD VSS
*.PININFO SC:I VGND:B VDD:B VSS:B
MS VGND SC VSS VSS sg13_hv_nmos m=1 w=40.2u l=0.45u ng=20
.ENDS
