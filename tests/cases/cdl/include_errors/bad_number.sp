* Tests that a garbled number in an included file is reported at that file and its line.
.include bad_inv.sp
.SUBCKT bad_number A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X1 A Y VDD VSS bad_inv
.ENDS bad_number
