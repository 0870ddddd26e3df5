* Tests a garbled number (w=0.7o4u, a letter o for a zero) at line 4 of an included file.
.SUBCKT bad_inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.7o4u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS bad_inv
