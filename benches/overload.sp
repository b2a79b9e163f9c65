* Recovery from a 300 uA p-p burst
.include fixture.sp
.include ../circuits/nitcur_lpf.sp

vsupply vdd 0 {vdd}
vground vss 0 0
xfilter vdd vss iref vcm in out nitcur_lpf

* drive four periods at 300 uA p-p, then 200 uA p-p
* The amplitude steps at a zero crossing, so the input current itself has no step.
bsignal mixer feed i = (time < 40u ? 150u : 100u) * sin(2*pi*100k*time)

.control
save i(vload)
set wr_singlescale
set wr_vecnames
tran 10n 120u 0 10n
linearize
let iout = i(vload)
wrdata overload.txt iout
.endc
.end
