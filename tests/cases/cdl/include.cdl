* Tests that the CDL reader refuses an .include line: a cell's CDL is flat and whole.
.include entrysync_inv_x1.cdl
.SUBCKT include A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u
.ENDS
