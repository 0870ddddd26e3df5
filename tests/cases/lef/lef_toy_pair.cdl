* lef_toy_pair: two toy stages abutted, which tests/test_lef.py draws; Q = D.
* Each stage is an inverter from D to Q with a gate on CLK whose source and drain lie on VSS.
* The stages share CLK and join on q1, both on Metal3 of the top cell.
.SUBCKT lef_toy_stage D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
MN0 Q D VSS VSS sg13_lv_nmos w=0.74u l=0.13u
MP0 Q D VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN1 VSS CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u
.ENDS lef_toy_stage
.SUBCKT lef_toy_pair D CLK Q VDD VSS
*.PININFO D:I CLK:I Q:O VDD:B VSS:B
X1 D CLK q1 VDD VSS lef_toy_stage
X2 q1 CLK Q VDD VSS lef_toy_stage
.ENDS lef_toy_pair
