* Bias loop gains by Tian's probe
* nitcur.bias_loops runs this deck after it has put vprobe_NAME and iprobe_NAME into
* nitcur_bias; ngspice alone cannot split a net inside a subcircuit.
.include fixture.sp
.include ../circuits/nitcur_lpf.sp

vsupply vdd 0 {vdd}
vground vss 0 0
isignal mixer feed dc 0
xfilter vdd vss iref vcm in out nitcur_lpf

.control
save v(xfilter.xopen.xcore.vcg) i(v.xfilter.xopen.xcore.xbias.vprobe_vcg)
+ v(xfilter.xopen.xcore.vbn) i(v.xfilter.xopen.xcore.xbias.vprobe_reference)
set wr_singlescale
set wr_vecnames

* inject voltage into the vcg loop
alter @v.xfilter.xopen.xcore.xbias.vprobe_vcg[acmag]=1
ac dec 40 100 2g
let probe_v = ac1.v(xfilter.xopen.xcore.vcg)
let probe_i = ac1.i(v.xfilter.xopen.xcore.xbias.vprobe_vcg)
wrdata vcg1.txt probe_v probe_i

* inject current into the vcg loop
alter @v.xfilter.xopen.xcore.xbias.vprobe_vcg[acmag]=0
alter @i.xfilter.xopen.xcore.xbias.iprobe_vcg[acmag]=1
ac dec 40 100 2g
let probe_v = ac2.v(xfilter.xopen.xcore.vcg)
let probe_i = ac2.i(v.xfilter.xopen.xcore.xbias.vprobe_vcg)
wrdata vcg2.txt probe_v probe_i

* inject voltage into the reference loop
alter @i.xfilter.xopen.xcore.xbias.iprobe_vcg[acmag]=0
alter @v.xfilter.xopen.xcore.xbias.vprobe_reference[acmag]=1
ac dec 40 100 2g
let probe_v = ac3.v(xfilter.xopen.xcore.vbn)
let probe_i = ac3.i(v.xfilter.xopen.xcore.xbias.vprobe_reference)
wrdata reference1.txt probe_v probe_i

* inject current into the reference loop
alter @v.xfilter.xopen.xcore.xbias.vprobe_reference[acmag]=0
alter @i.xfilter.xopen.xcore.xbias.iprobe_reference[acmag]=1
ac dec 40 100 2g
let probe_v = ac4.v(xfilter.xopen.xcore.vbn)
let probe_i = ac4.i(v.xfilter.xopen.xcore.xbias.vprobe_reference)
wrdata reference2.txt probe_v probe_i
.endc
.end
