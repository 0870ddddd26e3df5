entrysync_dffr_x1 setup of D rising at CLK and D slews of 96.6 ps, from three instances that share CLK
.include corner.spice
.include netlist.spice
* point.spice gives setup, the Liberty's entry, s
.include point.spice

* slew 96.6 ps from 20 to 80 %, so the full ramp is 161 ps; the clock's 50 % point at 5 ns;
* D rises 1 ns early in x0, 5 ps later than the entry in x1 and 5 ps earlier in x2
.param ramp=161p tclk=5n
vdd vdd 0 1.2
vrb rb 0 pwl(0 0 0.1n 0 0.131n 1.2)
vclk clk 0 pwl(0 0 {tclk-ramp/2} 0 {tclk+ramp/2} 1.2)
vd0 d0 0 pwl(0 0 {tclk-1n-ramp/2} 0 {tclk-1n+ramp/2} 1.2)
vd1 d1 0 pwl(0 0 {tclk-setup+5p-ramp/2} 0 {tclk-setup+5p+ramp/2} 1.2)
vd2 d2 0 pwl(0 0 {tclk-setup-5p-ramp/2} 0 {tclk-setup-5p+ramp/2} 1.2)
x0 d0 clk rb q0 vdd 0 entrysync_dffr_x1
x1 d1 clk rb q1 vdd 0 entrysync_dffr_x1
x2 d2 clk rb q2 vdd 0 entrysync_dffr_x1
c0 q0 0 1f
c1 q1 0 1f
c2 q2 0 1f

* clock-to-Q of each, from the last rise of Q through 0.6 V; x1 may not store at all
.control
tran 1p 7n 0 1p
meas tran cq0 when v(q0)=0.6 rise=last from=5n
meas tran cq1 when v(q1)=0.6 rise=last from=5n
meas tran cq2 when v(q2)=0.6 rise=last from=5n
meas tran end0 find v(q0) at=6.99n
meas tran end1 find v(q1) at=6.99n
meas tran end2 find v(q2) at=6.99n
print cq0 cq1 cq2 end0 end1 end2
.endc
.end
