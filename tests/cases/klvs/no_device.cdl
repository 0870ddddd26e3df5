* Test input for tests/test_klvs.py: the inverter's ports with no device.
.SUBCKT entrysync_inv_x1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
