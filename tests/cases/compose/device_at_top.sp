* pair: a composition with a device of its own beside its stages
.SUBCKT stage A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS stage
.SUBCKT pair A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
X1 A mid VDD VSS stage
X2 mid Y VDD VSS stage
MN9 mid A VSS VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS pair
