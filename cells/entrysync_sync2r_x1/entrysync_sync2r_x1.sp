* entrysync_sync2r_x1: two-stage synchroniser, two rising-edge D flip-flops with asynchronous active-low clear in series.
.include ../entrysync_dffr_x1/entrysync_dffr_x1.sp
.SUBCKT entrysync_sync2r_x1 D CLK RESET_B Q VDD VSS
*.PININFO D:I CLK:I RESET_B:I Q:O VDD:B VSS:B
* each stage is the unchanged flop, and RESET_B clears both stages asynchronously
X1 D CLK RESET_B q1 VDD VSS entrysync_dffr_x1
X2 q1 CLK RESET_B Q VDD VSS entrysync_dffr_x1
.ENDS entrysync_sync2r_x1
