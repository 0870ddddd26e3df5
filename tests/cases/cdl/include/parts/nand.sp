* Tests a nested .include: inv.sp is read from this folder, not from the folder of include.sp.
.include inv.sp
.SUBCKT nand A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A s VSS sg13_lv_nmos w=0.74u l=0.13u
MN1 s B VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS nand
