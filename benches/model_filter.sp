* Filter response and noise for the model
.include fixture.sp
.include ../circuits/nitcur_lpf.sp

vsupply vdd 0 {vdd}
vground vss 0 0
isignal mixer feed dc 0 ac 1
xfilter vdd vss iref vcm in out nitcur_lpf

* sense the load current for noise
hsense sense_out 0 vload 1

.control
set wr_singlescale
set wr_vecnames

* take the output noise first, so that its plot is noise1
noise v(sense_out) isignal dec 20 100 10meg
setplot noise1
wrdata filter_noise.txt onoise_spectrum

* take the gain and the input impedance
save i(vload) i(vsense) v(in)
ac dec 50 10 1g
let gain = i(vload)
let input = v(in)/i(vsense)
wrdata filter_ac.txt gain input
.endc
.end
