* FOOT_TRI whose MS1 and MPI fingers are 10 nm too wide for the hv PMOS row
.SUBCKT FOOT_TRI SLEEP DROWSY VGND VDD VSS
*.PININFO SLEEP:I DROWSY:I VGND:B VDD:B VSS:B
MS  VGND    GS      VSS  VSS  sg13_hv_nmos m=1 w=40u   l=0.45u ng=20
MS1 GS      SLEEP   VDD  VDD  sg13_hv_pmos m=1 w=2.6u  l=0.45u ng=4
MS2 GS      SLEEP   X    VSS  sg13_hv_nmos m=1 w=0.3u  l=0.45u ng=1
MD1 X       DROWSY  VGND VSS  sg13_hv_nmos m=1 w=0.3u  l=0.45u ng=1
MD2 X       DROWSYB VSS  VSS  sg13_hv_nmos m=1 w=0.3u  l=0.45u ng=1
MPI DROWSYB DROWSY  VDD  VDD  sg13_hv_pmos m=1 w=0.65u l=0.45u ng=1
MNI DROWSYB DROWSY  VSS  VSS  sg13_hv_nmos m=1 w=0.3u  l=0.45u ng=1
.ENDS
