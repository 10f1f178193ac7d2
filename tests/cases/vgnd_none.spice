* Extracted-style netlist whose capacitors all lie off VGND
.subckt NO_VGND_CAPS D Q VGND VDD VSS
X0 Q D VGND VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
C0 VDD VSS 7f
C1 Q D 3f
.ends NO_VGND_CAPS
