* Test input for tests/test_klvs.py: the inverter in subcircuit form, each device an X line.
.SUBCKT entrysync_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
XN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u
XP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u
.ENDS
