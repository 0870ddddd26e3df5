* Tests that an element line outside a .SUBCKT fails, with its line number (2).
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.SUBCKT outside VDD VSS
*.PININFO VDD:B VSS:B
.ENDS outside
