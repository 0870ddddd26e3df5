* Tests that an M line with too few fields (three terminals, no bulk) fails, with its line number (5).
.SUBCKT few_fields A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN0 Y A VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS few_fields
