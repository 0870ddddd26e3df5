* a stand-in for a flop whose Q is its CLK delayed by td, through a matched lossless line;
* the push-out test puts Q's edge just before and just after the limit with it
.subckt fake_flop D CLK RESET_B Q VDD VSS
t1 CLK VSS qd VSS z0=50 td=100p
rterm qd VSS 50
eq Q VSS qd VSS 1
rd D VSS 1meg
rr RESET_B VSS 1meg
rv VDD VSS 1meg
.ends fake_flop
