* Cascode bias distribution
.subckt nitcur_bias vdd vss iref vcm vcg vbn vbnc vbp vbpc

* separate reference pin from vbn
* No current flows here, so vbn equals the reference diode's top. 1 kOhm keeps the pole it makes with the vbn gate load far above the diode loop's crossing.
Xpin iref vbn vss rppd w=2u l=7.7u

* sink reference through wide-swing diode
* two units wide, so that vbnc leaves the reference diode more than its vdsat
Xref_cascode iref vbnc ref_source vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u
* unit source, gate from the stack top so that it carries iref at the cascoded drain level
Xref_source ref_source vbn vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* make vbp from one NMOS unit
* The sink cascodes of vbp and vbpc take their gate from vcm, not vbnc: vbnc is made from
* vbp and vbpc, and that circle kept the operating point from converging directly at
* slow_cold. vcm leaves each sink 0.55 V or more of vds.
Xvbp_sink vbp_tail vbn vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, 10 uA
Xvbp_sink_cascode vbp vcm vbp_tail vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ two units, for the sink's headroom
Xvbp_source vbp_drain vbp vdd vdd sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit, diode through its cascode
Xvbp_cascode vbp vbpc vbp_drain vdd sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ two units, for the unit's headroom

* make vbpc from a long diode
Xvbpc_sink vbpc_tail vbn vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, 10 uA
Xvbpc_sink_cascode vbpc vcm vbpc_tail vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ two units, for the sink's headroom
* The level below the unit cascodes' gate is a MOS overdrive, not an rppd drop, so the PMOS
* mirror drains follow the MOS corner. A resistor here let the output stage's diode
* cascodes leave saturation at ff with wcs resistors.
Xvbpc_diode vbpc vbpc vdd vdd sg13_hv_pmos w=4.6u l=3.2u as=1.564p ad=1.564p ps=9.88u pd=9.88u $ W/L 1.44 set at ff 85 C, where the PMOS window is 66 mV wide; 15 um2 for 1.2 mV of vth sigma

* make vbnc from a long diode
Xvbnc_source vbnc_drain vbp vdd vdd sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit, 10 uA
Xvbnc_cascode vbnc vbpc vbnc_drain vdd sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ two units, for the unit's headroom
* long diode, as for vbpc
Xvbnc_diode vbnc vbnc vss vss sg13_hv_nmos w=4u l=5.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ W/L 0.74 set at ff 85 C, where the NMOS window is 32 mV wide; 22 um2 for 1.5 mV of vth sigma

* start cascodes from zero
* With vbnc at 0 V every NMOS cascode on it is off and the bench current lifts vbn; this device then pulls vbnc up. At rest vbn is 0.3 V below vbnc and it is off.
Xstart vdd vbn vbnc vss sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* divide supply for vcm
* 150 kOhm each, 11 uA at 3.3 V, equal halves so vcm tracks vdd/2
Xvcm_upper vdd vcm vss rppd w=0.5u l=288u
Xvcm_lower vcm vss vss rppd w=0.5u l=288u
* 1 pF against the divider's 75 kOhm filters its noise above 2 MHz
Xvcm_decoupling vcm vss cap_cmim w=25.8u l=25.8u

* replicate the input at 20 uA
* Every replica and COA device is built of fingers one unit wide, because the kit's
* threshold depends on finger width (13 mV between 24u and 144u in one finger).
* two units of the input sink, long for matching, drain at vcm as in the COA
Xreplica_sink replica vbn vss vss sg13_hv_nmos w=48u l=6u ng=2 as=16.32p ad=16.32p ps=97.36u pd=97.36u
* two units of the input common-gate device, the same density as in the COA
Xreplica_gate replica_drain vcg replica vss sg13_hv_nmos w=48u l=1u ng=2 as=16.32p ad=16.32p ps=97.36u pd=97.36u
* two units of the mirror diode, so the drain sits where the COA's does
Xreplica_source replica_top replica_drain vdd vdd sg13_hv_pmos w=32u l=2u ng=2 as=10.88p ad=10.88p ps=65.36u pd=65.36u
Xreplica_cascode replica_drain vbpc replica_top vdd sg13_hv_pmos w=32u l=1u ng=2 as=10.88p ad=10.88p ps=65.36u pd=65.36u

* hold replica source at vcm
Xamplifier_tail amplifier_common vbn vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, 10 uA
* input pair, 80 um2 each for about 1 mV of offset
Xamplifier_plus amplifier_mirror vcm amplifier_common vss sg13_hv_nmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xamplifier_minus vcg replica amplifier_common vss sg13_hv_nmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* mirror load, long for output resistance, low overdrive so vcg can rise to 0.35 V below vdd
Xamplifier_diode amplifier_mirror amplifier_mirror vdd vdd sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
Xamplifier_load vcg amplifier_mirror vdd vdd sg13_hv_pmos w=20u l=4u as=6.8p ad=6.8p ps=40.68u pd=40.68u
* 2 pF sets the loop's dominant pole and shunts what the inputs couple into vcg
Xvcg_decoupling vcg vss cap_cmim w=36.5u l=36.5u
.ends nitcur_bias
