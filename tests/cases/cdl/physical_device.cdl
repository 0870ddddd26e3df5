* Tests that a physical-only cell with a device fails the CDL guard.
.SUBCKT physical_device VDD VSS
*.PININFO VDD:B VSS:B
MN0 VSS VSS VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u
.ENDS
