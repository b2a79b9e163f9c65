* Bench source, load and reference

.include reference.sp

* hold the mixer side at vcm
ebuffer mixer 0 vcm 0 1
xrsource in mixer vss rppd w=1u l=38.65u
xcsource in mixer cap_cmim w=36.46u l=36.46u
vsense feed in 0

* load the output to mid-supply
* The load's level follows vdd, so that no current enters the output while the supply ramps.
ehalf half 0 vdd 0 0.5
xrload out sense vss rppd w=2u l=7.47u
vload sense half 0
