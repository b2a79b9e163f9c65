* COA block runs for the model
.include reference.sp
.include ../circuits/nitcur_core.sp

vsupply vdd 0 {vdd}
vground vss 0 0
xcore vdd vss iref vcm ina oa1 oa4 inb ob1 ob4 nitcur_core

* close COA A through o4
isignal_a 0 input_a dc 0 ac 0
vmeter_a input_a ina dc 0
vfeed_a oa4 input_a dc 0 ac 0
voutput_a oa1 0 dc {vdd/2} ac 0

* close COA B through o1
isignal_b 0 input_b dc 0 ac 0
vmeter_b input_b inb dc 0
vfeed_b ob1 input_b dc 0 ac 0
voutput_b ob4 0 dc {vdd/2} ac 0

* sense the output currents for noise
hsense_a sense_a 0 voutput_a 1
hsense_b sense_b 0 voutput_b 1

.control
set wr_singlescale
set wr_vecnames

* settle the rest point
op
let offset_a = i(voutput_a)
let offset_b = i(voutput_b)
let level_a = v(ina) - v(vcm)
let level_b = v(inb) - v(vcm)
print offset_a offset_b level_a level_b > rest.txt

* refer each COA's output noise to its input
* The input is open, so the output noise gives the input noise current, and the noise
* at the open input pin gives the noise voltage in series with it.
noise v(sense_a) isignal_a dec 20 100 10meg
setplot noise1
wrdata a_noise.txt inoise_spectrum
noise v(ina) isignal_a dec 20 100 10meg
setplot noise3
wrdata a_voltage_noise.txt onoise_spectrum
noise v(sense_b) isignal_b dec 20 100 10meg
setplot noise5
wrdata b_noise.txt inoise_spectrum
noise v(inb) isignal_b dec 20 100 10meg
setplot noise7
wrdata b_voltage_noise.txt onoise_spectrum

* save the measured nodes
save i(vmeter_a) i(vfeed_a) i(voutput_a) v(ina) v(oa4) v(xcore.xcoa_a_xcoa_a)
+ i(vmeter_b) i(vfeed_b) i(voutput_b) v(inb) v(ob1) v(xcore.xcoa_b_xcoa_a)
+ v(vcm) v(sense_a) v(sense_b)

* inject current into each input
* Node a is named node_a in the records, because its net's name differs between the
* extracted core and the schematic.
alter @isignal_a[acmag]=1
ac dec 20 10 1g
let node_a = v(xcore.xcoa_a_xcoa_a)
wrdata a_input.txt i(vmeter_a) i(vfeed_a) i(voutput_a) v(ina) v(oa4) node_a i(voutput_b) i(vmeter_b) v(inb)
alter @isignal_a[acmag]=0
alter @isignal_b[acmag]=1
ac dec 20 10 1g
let node_a = v(xcore.xcoa_b_xcoa_a)
wrdata b_input.txt i(vmeter_b) i(vfeed_b) i(voutput_b) v(inb) v(ob1) node_a
alter @isignal_b[acmag]=0

* drive each fed-back output
alter @vfeed_a[acmag]=1
ac dec 20 10 1g
let node_a = v(xcore.xcoa_a_xcoa_a)
wrdata a_feedback.txt i(vmeter_a) i(vfeed_a) i(voutput_a) v(ina) v(oa4) node_a
alter @vfeed_a[acmag]=0
alter @vfeed_b[acmag]=1
ac dec 20 10 1g
let node_a = v(xcore.xcoa_b_xcoa_a)
wrdata b_feedback.txt i(vmeter_b) i(vfeed_b) i(voutput_b) v(inb) v(ob1) node_a
alter @vfeed_b[acmag]=0

* drive each free output
alter @voutput_a[acmag]=1
ac dec 20 10 1g
let node_a = v(xcore.xcoa_a_xcoa_a)
wrdata a_output.txt i(vmeter_a) i(vfeed_a) i(voutput_a) v(ina) v(oa4) node_a i(voutput_b)
alter @voutput_a[acmag]=0
alter @voutput_b[acmag]=1
ac dec 20 10 1g
let node_a = v(xcore.xcoa_b_xcoa_a)
wrdata b_output.txt i(vmeter_b) i(vfeed_b) i(voutput_b) v(inb) v(ob1) node_a
alter @voutput_b[acmag]=0

.endc
.end
