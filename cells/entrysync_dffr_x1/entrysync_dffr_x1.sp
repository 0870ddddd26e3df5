* entrysync_dffr_x1: rising-edge D flip-flop with asynchronous active-low clear, both latches built to resolve.
.SUBCKT entrysync_dffr_x1 D CLK RESET_B Q VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O VDD:B VSS:B
* master write enables
* gate clock, data and clear outside the loop, so that one device per master node writes it:
* a two-device stack cannot beat a pull-up wide enough for a low tau
* WRITE0 = !((CLK | D) & RESET_B): writes 0 while CLK is low, clears ma while RESET_B is low
MN0 WRITE0 CLK write0_n VSS sg13_lv_nmos w=0.96u l=0.13u
MN1 WRITE0 D write0_n VSS sg13_lv_nmos w=0.96u l=0.13u
MN2 write0_n RESET_B VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP0 write0_p CLK VDD VDD sg13_lv_pmos w=1.24u l=0.13u
MP1 WRITE0 D write0_p VDD sg13_lv_pmos w=1.24u l=0.13u
MP2 WRITE0 RESET_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* WRITE1 = !(CLK | WRITE0): writes 1 while CLK is low
MN3 WRITE1 CLK VSS VSS sg13_lv_nmos w=0.6u l=0.13u
MN4 WRITE1 WRITE0 VSS VSS sg13_lv_nmos w=0.6u l=0.13u
MP3 write1_p CLK VDD VDD sg13_lv_pmos w=1.24u l=0.13u
MP4 WRITE1 WRITE0 write1_p VDD sg13_lv_pmos w=1.24u l=0.13u
* slave clear enable
MN5 RST RESET_B VSS VSS sg13_lv_nmos w=0.42u l=0.13u
MP5 RST RESET_B VDD VDD sg13_lv_pmos w=0.84u l=0.13u
* master latch
MN6 ma mb VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP6 ma mb VDD VDD sg13_lv_pmos w=1.24u l=0.13u
MN7 mb ma VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP7 mb ma VDD VDD sg13_lv_pmos w=1.24u l=0.13u
* master write and clear
* MN8 clears ma against MP6, ratio 0.96/1.24 = 0.77: at ss with mb held low, ma reaches
* 0.245 V (23 % of VDD); the pair trips at 0.536 V (50 %)
MN8 ma WRITE0 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MN9 mb WRITE1 VSS VSS sg13_lv_nmos w=0.96u l=0.13u
* slave latch
* keep the pull-ups at 0.74 um: the two-device write stacks below must beat them
MN10 sa sb VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP8 sa sb VDD VDD sg13_lv_pmos w=0.74u l=0.13u
MN11 sb sa VSS VSS sg13_lv_nmos w=0.96u l=0.13u
MP9 sb sa VDD VDD sg13_lv_pmos w=0.74u l=0.13u
* slave write
MN12 sb CLK sb_stack VSS sg13_lv_nmos w=0.96u l=0.13u
MN13 sb_stack ma VSS VSS sg13_lv_nmos w=0.84u l=0.13u
MN14 sa CLK sa_stack VSS sg13_lv_nmos w=0.96u l=0.13u
MN15 sa_stack mb VSS VSS sg13_lv_nmos w=0.84u l=0.13u
* slave clear
* MN16 clears sa against MP8, ratio 0.74/0.74 = 1.0: at ss with sb held low, sa reaches
* 0.173 V (16 % of VDD); the pair trips at 0.513 V (47 %)
MN16 sa RST VSS VSS sg13_lv_nmos w=0.74u l=0.13u
* output
MN17 Q sb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
MP10 Q sb VDD VDD sg13_lv_pmos w=0.42u l=0.13u
.ENDS entrysync_dffr_x1
