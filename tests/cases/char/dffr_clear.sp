entrysync_dffr_x1 clear delay at a RESET_B slew of 96.6 ps and a load of 23.4 fF, in each of the four side states
.include corner.spice
.include netlist.spice

* each instance stores 1 at the CLK edge of 2 ns, then takes its side state by 6 ns; RESET_B
* falls in all at 10 ns (50 % point), with the full ramp of 161 ps
* x1: CLK high, D low; x2: CLK high, D high; x3: CLK low, D high; x4: CLK low, D low
vdd vdd 0 1.2
vrb rb 0 pwl(0 0 0.1n 0 0.131n 1.2 9.9195n 1.2 10.0805n 0)
vd d 0 pwl(0 0 1n 0 1.031n 1.2)
vdlow dlow 0 pwl(0 0 1n 0 1.031n 1.2 6n 1.2 6.031n 0)
vclk clk 0 pwl(0 0 2n 0 2.031n 1.2)
vclklow clklow 0 pwl(0 0 2n 0 2.031n 1.2 4n 1.2 4.031n 0)
x1 dlow clk rb q1 vdd 0 entrysync_dffr_x1
x2 d clk rb q2 vdd 0 entrysync_dffr_x1
x3 d clklow rb q3 vdd 0 entrysync_dffr_x1
x4 dlow clklow rb q4 vdd 0 entrysync_dffr_x1
c1 q1 0 23.4f
c2 q2 0 23.4f
c3 q3 0 23.4f
c4 q4 0 23.4f

.control
tran 1p 13n 0 5p
meas tran t1 when v(q1)=0.6 fall=1 from=9n
meas tran t2 when v(q2)=0.6 fall=1 from=9n
meas tran t3 when v(q3)=0.6 fall=1 from=9n
meas tran t4 when v(q4)=0.6 fall=1 from=9n
let clear1 = t1 - 10n
let clear2 = t2 - 10n
let clear3 = t3 - 10n
let clear4 = t4 - 10n
print clear1 clear2 clear3 clear4
.endc
.end
