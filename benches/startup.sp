* Start-up from 0 V and DC gain of a step
.include fixture.sp
.include ../circuits/nitcur_lpf.sp

* ramp the supply and the reference from 0 V
vsupply vdd 0 pwl(0 0 1m {vdd})
vground vss 0 0
isignal mixer feed dc 0 pwl(0 0 1.1m 0 1.1002m 20u)
xfilter vdd vss iref vcm in out nitcur_lpf

.control
save i(vload) v(vdd) v(iref)
tran 100n 1.15m

* average the settled output before and after the step
meas tran rest avg i(vload) from=1.09m to=1.1m
meas tran stepped avg i(vload) from=1.14m to=1.15m
meas tran supply_end find v(vdd) at=1.09m
meas tran reference_end find v(iref) at=1.09m

* find the supply at which the output settles
let deviation = abs(i(vload) - rest)
meas tran settled when deviation=0.5u cross=last from=0 to=1.09m
meas tran settled_vdd find v(vdd) at=settled

* take the offset and the gain
let offset_ua = rest*1e6
let dc_gain = (stepped - rest)/20u
print offset_ua dc_gain supply_end reference_end settled_vdd
.endc
.end
