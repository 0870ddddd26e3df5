entrysync_inv_x1 energy and leakage at one table point, from the supply current integrated by this deck's own .meas lines
.include corner.spice
.include netlist.spice

* input slew 18.6 ps from 20 to 80 %, so the full ramp is 31 ps; load 1 fF
x1 a y vdd 0 entrysync_inv_x1
vdd vdd 0 1.2
va a 0 pwl(0 0 1n 0 1.031n 1.2 6n 1.2 6.031n 0)
cl y 0 1f

* supply charge over each edge's window, and the supply current once settled
.tran 1p 11n 0 1p
.meas tran q_up integ i(vdd) from=1n to=6n
.meas tran q_down integ i(vdd) from=6n to=11n
.meas tran i_high avg i(vdd) from=5n to=6n
.meas tran i_low avg i(vdd) from=10n to=11n
.meas tran e_fall param='-1.2*q_up + 1.2*i_high*5e-9'
.meas tran e_rise param='-1.2*q_down + 1.2*i_low*5e-9 - 1e-15*1.2*1.2'
.end
