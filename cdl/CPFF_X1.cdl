* ----------------------------------------------------------------------------
* CPFF_X1.cdl    Retention flip-flop, pass gates in the isolated p-well
* ----------------------------------------------------------------------------
.SUBCKT CPFF_X1 D CLK SC_FF Q VBN VGND VDD VSS
*.PININFO D:I CLK:I SC_FF:I Q:O VBN:B VGND:B VDD:B VSS:B

* data inverter
MPD DB D VDD VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=2
MND DB D VGND VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=2

* pass gates
MN1 X1 CLK D VBN sg13_lv_nmos m=1 w=1.26u l=0.13u ng=2
MN3 S CKP X1 VBN sg13_lv_nmos m=1 w=1.26u l=0.13u ng=2
MN2 X2 CLK DB VBN sg13_lv_nmos m=1 w=1.26u l=0.13u ng=2
MN4 SB CKP X2 VBN sg13_lv_nmos m=1 w=1.26u l=0.13u ng=2

* clock delay I1, I2
MPI1 CLKB CLK VDD VDD sg13_lv_pmos m=1 w=0.34u l=0.26u ng=1
MNI1 CLKB CLK VGND VSS sg13_lv_nmos m=1 w=0.3u l=0.26u ng=1
MPI2 CLKD CLKB VDD VDD sg13_lv_pmos m=1 w=0.34u l=0.26u ng=1
MNI2 CLKD CLKB VGND VSS sg13_lv_nmos m=1 w=0.3u l=0.26u ng=1

* I3, always on, hv pull-up on SC_FF
MPA N5 CLKD VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 CKP SC_FF N5 VDD sg13_hv_pmos m=1 w=0.64u l=0.4u ng=1
MNA CKP CLKD VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
MNB CKP SC_FF VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1

* keeper C1-2 on the real supplies
MPC1 S SB VDD VDD sg13_hv_pmos m=1 w=1.0u l=0.4u ng=2
MNC1 S SB VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1
MPC2 SB S VDD VDD sg13_hv_pmos m=1 w=1.0u l=0.4u ng=2
MNC2 SB S VSS VSS sg13_hv_nmos m=1 w=0.3u l=0.45u ng=1

* restoring PMOS P1-2, as narrow as the clock-to-Q of the kit flip-flop allows
MPR1 S SB VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1
MPR2 SB S VDD VDD sg13_lv_pmos m=1 w=0.4u l=0.13u ng=1

* Q driver
MPQ Q SB VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MNQ Q SB VGND VSS sg13_lv_nmos m=1 w=0.94u l=0.13u ng=1
.ENDS
