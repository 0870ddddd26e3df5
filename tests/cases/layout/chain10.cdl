* Test input for tests/test_layout.py: ten inverters in a chain, each output joining its two
* bands at one diffusion slot, with the pins A and Y at its ends.
.SUBCKT chain10 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 n1 A VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP0 n1 A VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MN1 n2 n1 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP1 n2 n1 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MN2 n3 n2 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP2 n3 n2 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MN3 n4 n3 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP3 n4 n3 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MN4 n5 n4 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP4 n5 n4 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MN5 n6 n5 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP5 n6 n5 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MN6 n7 n6 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP6 n7 n6 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MN7 n8 n7 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP7 n8 n7 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MN8 n9 n8 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP8 n9 n8 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MN9 Y n9 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP9 Y n9 VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
.ENDS chain10
