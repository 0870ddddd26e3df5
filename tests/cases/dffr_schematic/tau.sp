entrysync_dffr_x1 metastability bench, one data edge against one clock edge
.include corner.sp
.include cell.sp
.include params.sp
.option reltol=1e-6 vntol=1e-9 abstol=1e-15

x1 d clk reset_b q vdd 0 entrysync_dffr_x1
vdd vdd 0 {vdd}
cq q 0 5f

* clear; the clock rises at tclk and falls at tfall
vreset reset_b 0 pwl(0 0 100p 0 120p {vdd})
vclk clk 0 pwl(0 0 {tclk-10p} 0 {tclk+10p} {vdd} {tfall-10p} {vdd} {tfall+10p} 0)
vd d 0 pwl(0 0 {tdata-10p} 0 {tdata+10p} {vdd})

* latch differences
bmaster master 0 v=v(x1.ma)-v(x1.mb)
bslave slave 0 v=v(x1.sa)-v(x1.sb)

* cap the step at 0.5 ps: with the default step the ss samples at 1e-3 and 1e-4 ps stray up to
* 20 ps from the fit; run 2 ps past tstop, as a find at the last time point fails
.tran 1p {tstop+2p} 0 0.5p
.meas tran master_end find v(master) at={tstop}
.meas tran slave_end find v(slave) at={tstop}
.meas tran master_cross when v(master)={vdd/2} rise=last
.meas tran slave_cross when v(slave)={vdd/2} rise=last
.meas tran q_cross when v(q)={vdd/2} rise=last
.end
