* Tests that an .include line inside a .SUBCKT fails, naming the line (4).
.SUBCKT inside VDD VSS
*.PININFO VDD:B VSS:B
.include ../include/parts/inv.sp
.ENDS inside
