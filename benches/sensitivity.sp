* Mismatch sensitivity of the output offset and DC gain
* nitcur.sensitivity adds the control section: an operating point, then one step of each
* device's mismatch parameter at a time, at rest and at a DC input step.
.include fixture.sp
.include ../circuits/nitcur_lpf.sp

vsupply vdd 0 {vdd}
vground vss 0 0
isignal mixer feed dc 0
xfilter vdd vss iref vcm in out nitcur_lpf
