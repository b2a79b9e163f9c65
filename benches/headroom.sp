* Saturation margin of every MOS at rest
.include fixture.sp
.include ../circuits/nitcur_lpf.sp

vsupply vdd 0 {vdd}
vground vss 0 0
isignal mixer feed dc 0
xfilter vdd vss iref vcm in out nitcur_lpf

.control
save v(vcm)

* settle at rest
* The transient starts from the operating point, which may come from ngspice's
* transient fallback; 40 us later every node has settled, whichever way it came.
tran 20n 40u

* list every device at the last time point
* Instance names change in an extracted netlist, so the listing takes every device
* and the measurement keeps those that report a vds, a vdsat and a current.
set altshow
show all : vds vdss ids > headroom.txt
.endc
.end
