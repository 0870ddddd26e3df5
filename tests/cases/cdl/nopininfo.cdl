* Tests that the CDL guard refuses a port with no *.PININFO direction: port Y has none.
.SUBCKT nopininfo A Y VDD VSS
*.PININFO A:I VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u
.ENDS
