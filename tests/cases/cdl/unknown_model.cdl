* Tests that a model other than sg13_lv_nmos and sg13_lv_pmos fails the CDL guard (nokit is made up).
.SUBCKT unknown_model A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS nokit_lv_nmos m=1 w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u
.ENDS
