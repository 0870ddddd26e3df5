* Tests that a subcircuit read by a nested include (parts/inv.sp) and defined again here (line 3) fails.
.include ../include/parts/nand.sp
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS inv
