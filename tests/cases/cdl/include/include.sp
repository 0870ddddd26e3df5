* Tests that .include reads a file relative to the including file: include.sp reads parts/nand.sp,
* which reads inv.sp beside itself (parts/inv.sp). The CDL header names the three in that order.
.include parts/nand.sp
.SUBCKT include A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
X1 A B n VDD VSS nand
X2 n Y VDD VSS inv
.ENDS include
