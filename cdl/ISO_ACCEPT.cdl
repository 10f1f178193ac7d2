* ----------------------------------------------------------------------------
* ISO_ACCEPT.cdl    Isolated NMOS acceptance slice
* ----------------------------------------------------------------------------
.SUBCKT ISO_ACCEPT A B D G ZA ZB VBN VGND VDD VSS
*.PININFO A:I B:I D:B G:I ZA:O ZB:O VBN:B VGND:B VDD:B VSS:B
MN0 D G VGND VBN sg13_lv_nmos m=1 w=630.00n l=130.00n ng=1
MPA ZA A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MPB ZB B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
