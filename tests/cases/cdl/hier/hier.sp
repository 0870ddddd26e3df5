* Tests flattening of a two-level hierarchy: hier calls mid (X1), mid calls leaf (XA).
* Flat names expected: net q of mid is x1_q, net s of leaf is x1_xa_s, device MN0 of leaf is x1_xa_mn0.
* Also tests a '+' continuation line, the 740.00n and 130n forms, and m=2 kept in the output.
.SUBCKT leaf A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
MN0 Y A s VSS sg13_lv_nmos w=740.00n l=130n
MN1 s B VSS VSS sg13_lv_nmos
+ w=0.74u l=0.13u
MP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MP1 Y B VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS leaf
.SUBCKT mid A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
XA A B q VDD VSS leaf
MN0 Y q VSS VSS sg13_lv_nmos w=0.74u l=0.13u m=2
MP0 Y q VDD VDD sg13_lv_pmos w=1.12u l=0.13u
.ENDS mid
.SUBCKT hier A B Y VDD VSS
*.PININFO A:I B:I Y:O VDD:B VSS:B
X1 A B Y VDD VSS mid
.ENDS hier
.end
