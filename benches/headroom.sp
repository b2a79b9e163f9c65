* Saturation margin of every MOS at rest and at both signal peaks
.include fixture.sp
.include ../circuits/nitcur_lpf.sp

vsupply vdd 0 {vdd}
vground vss 0 0
isignal mixer feed dc 0 pwl(0 0 41u 0 42u 100u 61u 100u 63u -100u)
xfilter vdd vss iref vcm in out nitcur_lpf

.control
save v(vcm)
set altshow

* settle at rest
* The transient starts from the operating point, which may come from ngspice's
* transient fallback; 40 us later every node has settled, whichever way it came.
stop when time > 40u
tran 20n 80u

* list every device at rest
* Instance names change in an extracted netlist, so the listing takes every device
* and the measurement keeps those that report a vds, a vdsat and a current.
show all : vds vdss ids > headroom.txt

* settle at +100 uA and list again
* A stop stays armed once its condition holds, so each is deleted before the next.
delete all
stop when time > 60u
resume
show all : vds vdss ids > headroom_plus.txt

* settle at -100 uA and list again
delete all
resume
show all : vds vdss ids > headroom_minus.txt
.endc
.end
