* Tests that a subcircuit defined here (line 2) and again in a file included later fails there.
.SUBCKT inv A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS inv
.include ../include/parts/inv.sp
