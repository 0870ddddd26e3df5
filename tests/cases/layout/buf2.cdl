* Test input for tests/test_layout.py: two inverters in series (a buffer), four columns of
* devices, used to ask the placer for an impossible width.
.SUBCKT buf2 A X VDD VSS
*.PININFO A:I X:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u
MN1 X Y VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u
MP1 X Y VDD VDD sg13_lv_pmos m=1 w=1.12u l=0.13u
.ENDS
