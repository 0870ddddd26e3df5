* Tests that a physical-only cell with ports other than exactly VDD and VSS fails the CDL guard.
.SUBCKT physical_ports A VDD VSS
*.PININFO A:I VDD:B VSS:B
.ENDS
