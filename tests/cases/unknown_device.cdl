* schematic with a device that no kit defines
.SUBCKT BAD A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS nokit_nmos m=1 w=1u l=0.13u ng=1
.ENDS
