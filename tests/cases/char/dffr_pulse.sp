entrysync_dffr_x1 CLK high pulse at a slew of 18.6 ps and a load of 1 fF, storing 1 and storing 0
.include corner.spice
.include netlist.spice
* point.spice gives width, the Liberty's entry, s
.include point.spice

* the full ramp is 31 ps; each pulse's rising 50 % point is at 5 ns; the pair n is 1 ns wide,
* the pair a 2 ps wider than the entry and the pair b 2 ps narrower. The instances ending in 1
* store 1 into Q = 0, those ending in 0 store 0 into the Q = 1 that the CLK edge at 2 ns left
.param ramp=31p tp=5n
vdd vdd 0 1.2
vrb rb 0 pwl(0 0 0.1n 0 0.131n 1.2)
vd1 d1 0 pwl(0 0 0.4n 0 0.431n 1.2)
vd0 d0 0 pwl(0 0 0.4n 0 0.431n 1.2 3n 1.2 3.031n 0)
vn1 cn1 0 pwl(0 0 {tp-ramp/2} 0 {tp+ramp/2} 1.2 {tp+1n-ramp/2} 1.2 {tp+1n+ramp/2} 0)
va1 ca1 0 pwl(0 0 {tp-ramp/2} 0 {tp+ramp/2} 1.2 {tp+width+2p-ramp/2} 1.2 {tp+width+2p+ramp/2} 0)
vb1 cb1 0 pwl(0 0 {tp-ramp/2} 0 {tp+ramp/2} 1.2 {tp+width-2p-ramp/2} 1.2 {tp+width-2p+ramp/2} 0)
vn0 cn0 0 pwl(0 0 2n 0 2.031n 1.2 2.5n 1.2 2.531n 0 {tp-ramp/2} 0 {tp+ramp/2} 1.2 {tp+1n-ramp/2} 1.2 {tp+1n+ramp/2} 0)
va0 ca0 0 pwl(0 0 2n 0 2.031n 1.2 2.5n 1.2 2.531n 0 {tp-ramp/2} 0 {tp+ramp/2} 1.2 {tp+width+2p-ramp/2} 1.2 {tp+width+2p+ramp/2} 0)
vb0 cb0 0 pwl(0 0 2n 0 2.031n 1.2 2.5n 1.2 2.531n 0 {tp-ramp/2} 0 {tp+ramp/2} 1.2 {tp+width-2p-ramp/2} 1.2 {tp+width-2p+ramp/2} 0)
xn1 d1 cn1 rb qn1 vdd 0 entrysync_dffr_x1
xa1 d1 ca1 rb qa1 vdd 0 entrysync_dffr_x1
xb1 d1 cb1 rb qb1 vdd 0 entrysync_dffr_x1
xn0 d0 cn0 rb qn0 vdd 0 entrysync_dffr_x1
xa0 d0 ca0 rb qa0 vdd 0 entrysync_dffr_x1
xb0 d0 cb0 rb qb0 vdd 0 entrysync_dffr_x1
cn1 qn1 0 1f
ca1 qa1 0 1f
cb1 qb1 0 1f
cn0 qn0 0 1f
ca0 qa0 0 1f
cb0 qb0 0 1f

* clock-to-Q from the pulse's rising edge, and Q at the end
.control
tran 1p 8n 0 1p
meas tran tn1 when v(qn1)=0.6 rise=last from=5n
meas tran ta1 when v(qa1)=0.6 rise=last from=5n
meas tran tb1 when v(qb1)=0.6 rise=last from=5n
meas tran tn0 when v(qn0)=0.6 fall=last from=5n
meas tran ta0 when v(qa0)=0.6 fall=last from=5n
meas tran tb0 when v(qb0)=0.6 fall=last from=5n
meas tran endn1 find v(qn1) at=7.99n
meas tran enda1 find v(qa1) at=7.99n
meas tran endb1 find v(qb1) at=7.99n
meas tran endn0 find v(qn0) at=7.99n
meas tran enda0 find v(qa0) at=7.99n
meas tran endb0 find v(qb0) at=7.99n
print tn1 ta1 tb1 tn0 ta0 tb0 endn1 enda1 endb1 endn0 enda0 endb0
.endc
.end
