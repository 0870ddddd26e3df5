* Test input for tests/test_layout.py: the master latch of entrysync_dffr_x1 with its write and
* clear devices MN8 and MN9, in the flop's widths. The write enables W0 and W1 reach one gate
* each and are left unrouted, so the latch nodes and the rails are routed.
.SUBCKT master_write VDD VSS
*.PININFO VDD:B VSS:B
MN6 ma mb VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP6 ma mb VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MN7 mb ma VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP7 mb ma VDD VDD sg13_lv_pmos m=1 w=1.24u l=0.13u
MN8 ma W0 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MN9 mb W1 VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
.ENDS
