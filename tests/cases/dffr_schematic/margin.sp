entrysync_dffr_x1 write and clear margins, each against a fully on pull-up
.include corner.sp
.include cell.sp

vdd vdd 0 {vdd}
vhigh high 0 {vdd}
vsweep sweep 0 0

* hold the opposing node low so the pull-up fighting the write or clear is fully on
* master write of 1: WRITE1 pulls mb down against MP7
xwm high 0 high qwm vdd 0 entrysync_dffr_x1
vwm xwm.ma 0 0
* master clear in the hold phase: WRITE0 pulls ma down against MP6
xcm high high 0 qcm vdd 0 entrysync_dffr_x1
vcm xcm.mb 0 0
* slave write of 1 from a master holding 1: the stack pulls sb down against MP9
xws 0 high high qws vdd 0 entrysync_dffr_x1
vwsa xws.ma 0 {vdd}
vwsb xws.mb 0 0
vwss xws.sa 0 0
* slave clear in the hold phase: MN16 pulls sa down against MP8
xcs high 0 0 qcs vdd 0 entrysync_dffr_x1
vcs xcs.sb 0 0

* trip points: the two nodes of each pair tied together
xtm 0 high high qtm vdd 0 entrysync_dffr_x1
rtm xtm.ma xtm.mb 1
xts 0 0 high qts vdd 0 entrysync_dffr_x1
rts xts.sa xts.sb 1

.dc vsweep 0 1 1
.meas dc write_master find v(xwm.mb) at=0
.meas dc write_master_pct param='100*write_master/vdd'
.meas dc clear_master find v(xcm.ma) at=0
.meas dc clear_master_pct param='100*clear_master/vdd'
.meas dc write_slave find v(xws.sb) at=0
.meas dc write_slave_pct param='100*write_slave/vdd'
.meas dc clear_slave find v(xcs.sa) at=0
.meas dc clear_slave_pct param='100*clear_slave/vdd'
.meas dc trip_master find v(xtm.ma) at=0
.meas dc trip_master_pct param='100*trip_master/vdd'
.meas dc trip_slave find v(xts.sa) at=0
.meas dc trip_slave_pct param='100*trip_slave/vdd'
.end
