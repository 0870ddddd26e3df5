entrysync_dffr_x1 function: capture, hold and clear at 1 GHz
.include corner.sp
.include cell.sp

x1 d clk reset_b q vdd 0 entrysync_dffr_x1
vdd vdd 0 {vdd}
cq q 0 5f

* rising edges at 1, 2, 3 ... ns, high for the first half of each period
vclk clk 0 pulse(0 {vdd} 1n 20p 20p 480p 1n)

* d: 1 for edges 1 and 2, 0 for edges 3 and 4, 1 from edge 5, each change in a low phase;
* a pulse in the high phase of edges 1 and 3
vd d 0 pwl(0 0 300p 0 320p {vdd}
+ 1300p {vdd} 1320p 0 1430p 0 1450p {vdd}
+ 2550p {vdd} 2570p 0
+ 3300p 0 3320p {vdd} 3430p {vdd} 3450p 0
+ 4550p 0 4570p {vdd})

* reset_b: initial clear; clear in the high phase of edge 6 for ten cycles; release in a high
* phase; clear in the low phase after edge 17
vreset reset_b 0 pwl(0 0 150p 0 170p {vdd}
+ 6200p {vdd} 6220p 0 16200p 0 16220p {vdd}
+ 17700p {vdd} 17720p 0)

.tran 1p 18.7n 0 5p

* capture and hold
.meas tran capture_one find v(q) at=1.95n
.meas tran capture_one_pct param='100*capture_one/vdd'
.meas tran tcq_rise trig v(clk) val={vdd/2} rise=1 targ v(q) val={vdd/2} rise=1
.meas tran tcq_rise_ps param='tcq_rise*1e12'
.meas tran hold_one_min min v(q) from=1.45n to=2.95n
.meas tran hold_one_min_pct param='100*hold_one_min/vdd'
.meas tran capture_zero find v(q) at=3.95n
.meas tran capture_zero_pct param='100*capture_zero/vdd'
.meas tran tcq_fall trig v(clk) val={vdd/2} rise=3 targ v(q) val={vdd/2} fall=1
.meas tran tcq_fall_ps param='tcq_fall*1e12'
.meas tran hold_zero_max max v(q) from=3.6n to=4.95n
.meas tran hold_zero_max_pct param='100*hold_zero_max/vdd'

* clear in the high phase, held for ten cycles with d high
.meas tran set_one find v(q) at=6.15n
.meas tran set_one_pct param='100*set_one/vdd'
.meas tran clear_high trig v(reset_b) val={vdd/2} fall=1 targ v(q) val={0.1*vdd} fall=1 td=6.1n
.meas tran clear_high_ps param='clear_high*1e12'
.meas tran clear_max max v(q) from=6.7n to=16.2n
.meas tran clear_max_pct param='100*clear_max/vdd'

* capture after the release, then clear in the low phase
.meas tran recover_one find v(q) at=17.45n
.meas tran recover_one_pct param='100*recover_one/vdd'
.meas tran clear_low trig v(reset_b) val={vdd/2} fall=2 targ v(q) val={0.1*vdd} fall=1 td=17.6n
.meas tran clear_low_ps param='clear_low*1e12'
.meas tran clear_low_max max v(q) from=18.2n to=18.7n
.meas tran clear_low_max_pct param='100*clear_low_max/vdd'
.end
