* NMOS mirror of known answer
* The output device's current changes by gm for each volt of either threshold, with
* opposite signs, so its sigma from the thresholds is gm times their root sum.
isignal 0 gate dc 10u
xdiode gate gate 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xoutput drain gate 0 0 sg13_hv_nmos w=10u l=2u as=3.4p ad=3.4p ps=20.68u pd=20.68u
vload drain 0 dc 1.65
