* Block runs of the amplitude model
* nitcur.sweeps runs this deck after it has put in the probe names of node a and the
* test copies of the ladder's devices; the names below are those of the schematic core.
.include fixture.sp
.include ../circuits/nitcur_core.sp

vsupply vdd 0 {vdd}
vground vss 0 0
xcore vdd vss iref vcm ina oa1 oa4 inb ob1 ob4 nitcur_core

* close coa a from oa4 into ina
idrive_a 0 join_a dc 0 ac 0
vfeedback_a oa4 join_a 0
vinput_a join_a ina 0
vhold_a oa1 swing_a {vdd/2}
vswing_a swing_a 0 0

* close coa b from ob1 into inb
idrive_b 0 join_b dc 0 ac 0
vfeedback_b ob1 join_b 0
vinput_b join_b inb 0
vhold_b ob4 swing_b {vdd/2}
vswing_b swing_b 0 0

* drive the source and the load
* The fixture's source and load are probed where the filter meets them, at in and out.
vtest_source feed 0 dc {vdd/2} ac 1
vtest_load out 0 dc {vdd/2} ac 1

* drive the ladder's devices
* nitcur.sweeps puts copies of the filter's xc1, xr1, xc2 and xr2 across these sources.
vtest_c1 c1_plus 0 dc {vdd/2} ac 1
vtest_c2 c2_plus 0 dc {vdd/2} ac 1
vtest_r1 r1_plus 0 dc {vdd/2} ac 1
vreturn_r1 r1_minus 0 {vdd/2}
vtest_r2 r2_plus 0 dc {vdd/2} ac 1
vreturn_r2 r2_minus 0 {vdd/2}

.control
save v(xcore.xcoa_a.xcoa.a) v(xcore.xcoa_b.xcoa.a) v(ina) v(inb) v(oa1) v(ob4)
+ i(vinput_a) i(vfeedback_a) i(vhold_a) i(vinput_b) i(vfeedback_b) i(vhold_b)
+ v(in) v(mixer) i(vsense) i(vload) i(vtest_c1) i(vtest_c2) i(vreturn_r1) i(vreturn_r2)
set wr_singlescale
set wr_vecnames

* sweep the input of coa a at each level of oa1
* The loops stay closed, so node a sweeps over just the range that each output needs, and
* each level of the free output is a swing of its own voltage from vdd/2.
foreach swing -1.2 -0.6 0 0.6 1.2
  alter vswing_a dc=$swing
  dc idrive_a -160u 160u 1u
  let a = v(xcore.xcoa_a.xcoa.a)
  let output = v(oa1)
  let input = v(ina)
  let error = i(vinput_a)
  let o1 = i(vhold_a)
  let o4 = i(vfeedback_a)
  wrdata transfer_a_{$swing}.txt a output input error o1 o4
end
alter vswing_a dc=0

* sweep the input of coa b at each level of ob4
foreach swing -0.3 0 0.3
  alter vswing_b dc=$swing
  dc idrive_b -45u 45u 0.25u
  let a = v(xcore.xcoa_b.xcoa.a)
  let output = v(ob4)
  let input = v(inb)
  let error = i(vinput_b)
  let o1 = i(vfeedback_b)
  let o4 = i(vhold_b)
  wrdata transfer_b_{$swing}.txt a output input error o1 o4
end
alter vswing_b dc=0

* take the transresistance of coa a and the passives
alter @idrive_a[acmag]=1
ac dec 20 1 100meg
let transresistance = v(xcore.xcoa_a.xcoa.a) / i(vinput_a)
let source = i(vsense) / (v(in) - v(mixer))
let load = i(vload)
let c1 = -i(vtest_c1)
let c2 = -i(vtest_c2)
let r1 = i(vreturn_r1)
let r2 = i(vreturn_r2)
wrdata ac_a.txt transresistance source load c1 c2 r1 r2

* take the transresistance of coa b
alter @idrive_a[acmag]=0
alter @idrive_b[acmag]=1
ac dec 20 1 100meg
let transresistance = v(xcore.xcoa_b.xcoa.a) / i(vinput_b)
wrdata ac_b.txt transresistance
.endc
.end
