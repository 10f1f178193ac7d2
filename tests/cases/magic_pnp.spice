* Test case written in the form of a flat ext2spice netlist

.subckt BAND_EXACT VSS VDD G D ZA A ZB B VBN VGND
X0 ZB B VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X1 D G VGND VBN sg13_lv_nmos ad=0.2142p pd=1.94u as=0.2142p ps=1.94u w=0.63u l=0.13u
X2 VBN VDD VDD pnpMPA a=0.3808p p=2.92u
X3 ZA A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
**devattr d=118440,1404
.ends
