* Test input for tests/test_layout.py: the master latch of entrysync_dffr_x1 with its two write
* devices and the output inverter, in the flop's widths, with the write enables left unrouted
* so that only the latch nodes and the rails need routing.
.SUBCKT master_latch VDD VSS
*.PININFO VDD:B VSS:B
MN9 mb W1 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MN7 mb ma VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP7 mb ma VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MN8 ma W0 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MN6 ma mb VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP6 ma mb VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MN17 Q mb VSS VSS sg13_lv_nmos m=1 w=0.3u l=0.13u
MP10 Q mb VDD VDD sg13_lv_pmos m=1 w=0.42u l=0.13u
.ENDS
