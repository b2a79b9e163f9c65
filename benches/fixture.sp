* Bench source, load and reference

* push the reference current
* The source's own supply follows vdd, so that a bench that ramps vdd ramps the reference
* with it, and the source leaves 10 uA within 0.3 V of that supply, as a real one would.
* The copy keeps the reference current out of the vdd source's current.
ereference reference 0 vdd 0 1
breference reference iref i=10u*tanh(max(v(reference,iref),0)/0.05)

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
