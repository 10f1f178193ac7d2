* ----------------------------------------------------------------------------
* CPLT_X1.cdl    Retention latch, pass gates in the isolated p-well
* ----------------------------------------------------------------------------
.SUBCKT CPLT_X1 D GATE SC_FF Q VBN VGND VDD VSS
*.PININFO D:I GATE:I SC_FF:I Q:O VBN:B VGND:B VDD:B VSS:B

* data inverter
MPD DB D VDD VDD sg13_lv_pmos m=1 w=1.5u l=0.13u ng=2
MND DB D VGND VSS sg13_lv_nmos m=1 w=1.0u l=0.13u ng=2

* pass gates
MN1 X1 GATE D VBN sg13_lv_nmos m=1 w=1.26u l=0.13u ng=2
MN3 S CKP X1 VBN sg13_lv_nmos m=1 w=1.26u l=0.13u ng=2
MN2 X2 GATE DB VBN sg13_lv_nmos m=1 w=1.26u l=0.13u ng=2
MN4 SB CKP X2 VBN sg13_lv_nmos m=1 w=1.26u l=0.13u ng=2

* GATE inverter I1
MPI1 GATE_B GATE VDD VDD sg13_lv_pmos m=1 w=0.75u l=0.26u ng=1
MNI1 GATE_B GATE VGND VSS sg13_lv_nmos m=1 w=0.5u l=0.26u ng=1

* I3, always on, hv pull-up on SC_FF
MPA N5 GATE_B VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u ng=1
MP1 CKP SC_FF N5 VDD sg13_hv_pmos m=1 w=3.2u l=0.4u ng=5
MNA CKP GATE_B VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u ng=1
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
