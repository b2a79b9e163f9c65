* Output glitch when the reference arrives after the supply
.include fixture.sp
.include ../circuits/nitcur_lpf.sp

* ramp the supply with no reference
vsupply vdd 0 pwl(0 0 100u {vdd})
vground vss 0 0
isignal mixer feed dc 0 pwl(0 0 400u 0 400.2u 20u)
xfilter vdd vss iref vcm in out nitcur_lpf

* bring the reference in 200 us after the supply
* The fixture's reference is on from the start, so a copy of it in reverse takes its
* current back until enable rises.
venable enable 0 pwl(0 0 300u 0 301u 1)
bhold iref reference i=10u*tanh(max(v(reference,iref),0)/0.05)*(1-v(enable))

.control
save i(vload)
tran 100n 450u 0 100n

* find the largest excursion before the step
meas tran high max i(vload) from=0 to=400u
meas tran low min i(vload) from=0 to=400u
meas tran high_at max_at i(vload) from=0 to=400u
meas tran low_at min_at i(vload) from=0 to=400u

* average the settled output before and after the step
meas tran rest avg i(vload) from=390u to=400u
meas tran stepped avg i(vload) from=440u to=450u

* take the glitch, the offset and the gain
let glitch_high_ua = high*1e6
let glitch_low_ua = low*1e6
let glitch_ua = max(abs(high), abs(low))*1e6
let high_us = high_at*1e6
let low_us = low_at*1e6
let offset_ua = rest*1e6
let dc_gain = (stepped - rest)/20u
print glitch_ua glitch_high_ua glitch_low_ua high_us low_us offset_ua dc_gain
.endc
.end
