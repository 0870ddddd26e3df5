* Tests that an element letter other than M (here R, a resistor) fails the CDL guard.
.SUBCKT r_element A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u
R1 A Y 1k
.ENDS
