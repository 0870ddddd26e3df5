* Tests that a cell with logic (physical_only = false) and no M device fails the CDL guard.
.SUBCKT no_device A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
.ENDS
