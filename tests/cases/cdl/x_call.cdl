* Tests that an X line (subcircuit call, the simulation form) fails the CDL guard.
.SUBCKT x_call A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X1 A Y VDD VSS sg13g2_inv_1
.ENDS
