* Test input for tests/test_layout.py: the slave latch of entrysync_dffr_x1 with its write
* stacks MN12 to MN15 and its clear MN16, in the flop's widths. CLK joins the gates of MN12 and
* MN14; the master nodes ma and mb and the clear enable RST reach one gate each and are left
* unrouted.
.SUBCKT slave_write VDD VSS
*.PININFO VDD:B VSS:B
MN10 sa sb VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP8 sa sb VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u
MN11 sb sa VSS VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MP9 sb sa VDD VDD sg13_lv_pmos m=1 w=0.74u l=0.13u
MN12 sb CLK sb_stack VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MN13 sb_stack ma VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u
MN14 sa CLK sa_stack VSS sg13_lv_nmos m=1 w=0.96u l=0.13u
MN15 sa_stack mb VSS VSS sg13_lv_nmos m=1 w=0.84u l=0.13u
MN16 sa RST VSS VSS sg13_lv_nmos m=1 w=0.74u l=0.13u
.ENDS
