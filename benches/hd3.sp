* Distortion at 200 uA p-p and 100 kHz
.include fixture.sp
.include ../circuits/nitcur_lpf.sp

vsupply vdd 0 {vdd}
vground vss 0 0
.param amplitude=100u
isignal mixer feed dc 0 sin(0 {amplitude} 100k)
xfilter vdd vss iref vcm in out nitcur_lpf

.control
save i(vload) i(vsense)
set wr_singlescale
set wr_vecnames

* settle for two periods, then keep ten
tran 10n 120u 20u 10n
linearize
let iout = i(vload)
let iin = i(vsense)
wrdata hd3.txt iout iin
.endc
.end
