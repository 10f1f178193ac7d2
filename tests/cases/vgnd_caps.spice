* Extracted-style netlist with capacitors on VGND, its pieces and other nets
.subckt VGND_CAPS D Q VGND VDD VSS
X0 Q D VGND__1 VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
C0 VGND VSS 2.5e-15
C1 VDD VGND 1.5f
C2 VGND__1 Q 0.5f
C3 D VGND__2
+ 0.25f
C4 VGND VGND__1 9f
C5 VDD VSS 7f
C6 Q D 3f
R0 VGND VGND__1 12.5
.ends VGND_CAPS
