* Supply current from power-up
.include fixture.sp
.include ../circuits/nitcur_lpf.sp

* ramp the supply from 0 V
vsupply vdd 0 pwl(0 0 10u {vdd})
vground vss 0 0
isignal mixer feed dc 0
xfilter vdd vss iref vcm in out nitcur_lpf

* bias the separate followers
vbias_alone vdd_bias_alone 0 pwl(0 0 10u {vdd})
ereference_alone reference_alone 0 vdd_bias_alone 0 1
breference_alone reference_alone iref_alone i=10u*tanh(max(v(reference_alone,iref_alone),0)/0.05)
xbias_alone vdd_bias_alone vss iref_alone vcm_alone vcg_alone vbn_alone vbnc_alone vbp_alone vbpc_alone nitcur_bias
ebuffer_alone hold_alone 0 vcm_alone 0 1

* rest input follower as in the filter
vsupply_a vdd_a 0 pwl(0 0 10u {vdd})
xcoa_a vdd_a vss in_a idle_a ladder_a in_a vcm_alone vcg_alone vbn_alone vbnc_alone vbp_alone vbpc_alone nitcur_coa_a
xladder_a ladder_a hold_alone vss rppd w=1u l=116.22u

* rest output follower as in the filter
vsupply_b vdd_b 0 pwl(0 0 10u {vdd})
xcoa_b vdd_b vss idle_b in_b in_b out_b vcm_alone vcg_alone vbn_alone vbnc_alone vbp_alone vbpc_alone nitcur_coa_b
xladder_b hold_alone in_b vss rppd w=1u l=38.65u
xload_b out_b half vss rppd w=2u l=7.47u

.control
save i(vsupply) i(vsupply_a) i(vsupply_b) v(vdd)
tran 20n 60u

* average the settled currents
meas tran supply avg i(vsupply) from=50u to=60u
meas tran supply_a avg i(vsupply_a) from=50u to=60u
meas tran supply_b avg i(vsupply_b) from=50u to=60u
meas tran supply_end find v(vdd) at=60u
let idd_ma = -supply*1e3
let idle_a_ma = -supply_a*1e3
let idle_b_ma = -supply_b*1e3
print idd_ma idle_a_ma idle_b_ma
.endc
.end
