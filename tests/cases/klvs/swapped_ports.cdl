* Test input for tests/test_klvs.py: the inverter with the nets of A and Y swapped in its devices.
.SUBCKT entrysync_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 A Y VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u
MP0 A Y VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u
.ENDS
