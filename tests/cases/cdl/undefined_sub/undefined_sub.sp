* Tests that a call of an undefined subcircuit stays an X line and the CDL guard refuses it.
.SUBCKT undefined_sub A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X1 A Y VDD VSS nosuch_inv
.ENDS undefined_sub
