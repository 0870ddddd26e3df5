* Test input for tests/test_klvs.py: the inverter with its NMOS 0.75 um wide instead of 0.74 um.
.SUBCKT entrysync_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.75u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u
.ENDS
