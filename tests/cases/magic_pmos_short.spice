* Test case written in the form of a flat ext2spice netlist

.subckt ISO_INV_0
X0 a_1596_873# a_1502_1142# a_n288_1482# a_n288_1482# sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
X1 a_1020_873# a_926_1142# dw_200_164# dw_200_164# sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X2 a_n132_873# a_n226_1142# dw_200_164# dw_200_164# sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X3 a_976_420# a_933_346# dw_200_164# dw_200_164# sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u
X4 a_674_412# a_631_552# a_580_412# w_400_334# sg13_lv_nmos ad=0.2142p pd=1.94u as=0.2142p ps=1.94u w=0.63u l=0.13u
X6 a_n132_873# a_n226_1142# a_n288_1482# a_n288_1482# sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u
.ends
