* Class-AB transconductance stage
.subckt nitcur_out vdd vss a o1 o4 vcm vbn vbnc vbp vbpc
+ params: follower_sink_width=16u follower_source_width=32u
+ pmos_width_o4=10u pmos_length_o4=0.8u nmos_width_o4=10u nmos_length_o4=1u
+ pmos_width_o1=10u pmos_length_o1=0.8u nmos_width_o1=10u nmos_length_o1=1u

* The PMOS followers and drivers sit in wells of their own, tied to their sources. Then only the
* NMOS pair sees body effect, the follower gain rises to near one, and the quiescent current
* follows the follower bias over supply instead of the body-effect balance.

* bias signal followers
Xa_sink a_low vbn vss vss sg13_hv_nmos w={follower_sink_width} l=2u as={follower_sink_width*0.34u} ad={follower_sink_width*0.34u} ps={2*(follower_sink_width+0.34u)} pd={2*(follower_sink_width+0.34u)} $ unit length, 20 uA at 16 um, for 8 uA idle in the drivers
Xa_source a_high vbp vdd vdd sg13_hv_pmos w={follower_source_width} l=2u as={follower_source_width*0.34u} ad={follower_source_width*0.34u} ps={2*(follower_source_width+0.34u)} pd={2*(follower_source_width+0.34u)} $ unit length, 20 uA at 32 um

* follow node a
Xa_follower_n vdd a a_low vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ driver copy, sets quiescent current
Xa_follower_p vss a a_high a_high sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ driver copy, own well

* drive common node from a
Xa_driver_n a_pdiode a_high x vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ 8 uA idle; 4 uA left hd3 -47.7 dBc at slow_cold
Xa_driver_p a_ndiode a_low x x sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ 8 uA idle, own well

* bias reference followers
Xcm_sink cm_low vbn vss vss sg13_hv_nmos w={follower_sink_width} l=2u as={follower_sink_width*0.34u} ad={follower_sink_width*0.34u} ps={2*(follower_sink_width+0.34u)} pd={2*(follower_sink_width+0.34u)} $ copy of a_sink
Xcm_source cm_high vbp vdd vdd sg13_hv_pmos w={follower_source_width} l=2u as={follower_source_width*0.34u} ad={follower_source_width*0.34u} ps={2*(follower_source_width+0.34u)} pd={2*(follower_source_width+0.34u)} $ copy of a_source

* follow reference vcm
Xcm_follower_n vdd vcm cm_low vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ copy of a_follower_n
Xcm_follower_p vss vcm cm_high cm_high sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ copy of a_follower_p

* drive common node from vcm
Xcm_driver_n cm_pdiode cm_high x vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ copy of a_driver_n
Xcm_driver_p cm_ndiode cm_low x x sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ copy of a_driver_p

* Each array's unit size is set per COA, because an array inside a loop trades its ratio
* matching against the pole of its diode node, and one outside the loops does not.
* Each unit has its own cascode, so that all drains sit at one level.

* mirror o4 source current
Xo4_pdiode o4_pdiode_drain a_pdiode vdd vdd sg13_hv_pmos w={pmos_width_o4} l={pmos_length_o4} as={pmos_width_o4*0.34u} ad={pmos_width_o4*0.34u} ps={2*(pmos_width_o4+0.34u)} pd={2*(pmos_width_o4+0.34u)} $ unit, diode side
Xo4_pdiode_cascode a_pdiode vbpc o4_pdiode_drain vdd sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ two bias units, drain level near 0.35 V
Xo4_p1 o4_p1_drain a_pdiode vdd vdd sg13_hv_pmos w={pmos_width_o4} l={pmos_length_o4} as={pmos_width_o4*0.34u} ad={pmos_width_o4*0.34u} ps={2*(pmos_width_o4+0.34u)} pd={2*(pmos_width_o4+0.34u)} $ unit
Xo4_p1_cascode o4 vbpc o4_p1_drain vdd sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ unit cascode
Xo4_p2 o4_p2_drain a_pdiode vdd vdd sg13_hv_pmos w={pmos_width_o4} l={pmos_length_o4} as={pmos_width_o4*0.34u} ad={pmos_width_o4*0.34u} ps={2*(pmos_width_o4+0.34u)} pd={2*(pmos_width_o4+0.34u)} $ unit
Xo4_p2_cascode o4 vbpc o4_p2_drain vdd sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ unit cascode
Xo4_p3 o4_p3_drain a_pdiode vdd vdd sg13_hv_pmos w={pmos_width_o4} l={pmos_length_o4} as={pmos_width_o4*0.34u} ad={pmos_width_o4*0.34u} ps={2*(pmos_width_o4+0.34u)} pd={2*(pmos_width_o4+0.34u)} $ unit
Xo4_p3_cascode o4 vbpc o4_p3_drain vdd sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ unit cascode
Xo4_p4 o4_p4_drain a_pdiode vdd vdd sg13_hv_pmos w={pmos_width_o4} l={pmos_length_o4} as={pmos_width_o4*0.34u} ad={pmos_width_o4*0.34u} ps={2*(pmos_width_o4+0.34u)} pd={2*(pmos_width_o4+0.34u)} $ unit
Xo4_p4_cascode o4 vbpc o4_p4_drain vdd sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ unit cascode

* mirror o4 sink current
Xo4_ndiode o4_ndiode_drain a_ndiode vss vss sg13_hv_nmos w={nmos_width_o4} l={nmos_length_o4} as={nmos_width_o4*0.34u} ad={nmos_width_o4*0.34u} ps={2*(nmos_width_o4+0.34u)} pd={2*(nmos_width_o4+0.34u)} $ unit, diode side
Xo4_ndiode_cascode a_ndiode vbnc o4_ndiode_drain vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ two bias units, drain level near 0.35 V
Xo4_n1 o4_n1_drain a_ndiode vss vss sg13_hv_nmos w={nmos_width_o4} l={nmos_length_o4} as={nmos_width_o4*0.34u} ad={nmos_width_o4*0.34u} ps={2*(nmos_width_o4+0.34u)} pd={2*(nmos_width_o4+0.34u)} $ unit
Xo4_n1_cascode o4 vbnc o4_n1_drain vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit cascode
Xo4_n2 o4_n2_drain a_ndiode vss vss sg13_hv_nmos w={nmos_width_o4} l={nmos_length_o4} as={nmos_width_o4*0.34u} ad={nmos_width_o4*0.34u} ps={2*(nmos_width_o4+0.34u)} pd={2*(nmos_width_o4+0.34u)} $ unit
Xo4_n2_cascode o4 vbnc o4_n2_drain vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit cascode
Xo4_n3 o4_n3_drain a_ndiode vss vss sg13_hv_nmos w={nmos_width_o4} l={nmos_length_o4} as={nmos_width_o4*0.34u} ad={nmos_width_o4*0.34u} ps={2*(nmos_width_o4+0.34u)} pd={2*(nmos_width_o4+0.34u)} $ unit
Xo4_n3_cascode o4 vbnc o4_n3_drain vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit cascode
Xo4_n4 o4_n4_drain a_ndiode vss vss sg13_hv_nmos w={nmos_width_o4} l={nmos_length_o4} as={nmos_width_o4*0.34u} ad={nmos_width_o4*0.34u} ps={2*(nmos_width_o4+0.34u)} pd={2*(nmos_width_o4+0.34u)} $ unit
Xo4_n4_cascode o4 vbnc o4_n4_drain vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit cascode

* mirror o1 source current
Xo1_pdiode o1_pdiode_drain cm_pdiode vdd vdd sg13_hv_pmos w={pmos_width_o1} l={pmos_length_o1} as={pmos_width_o1*0.34u} ad={pmos_width_o1*0.34u} ps={2*(pmos_width_o1+0.34u)} pd={2*(pmos_width_o1+0.34u)} $ unit, diode side
Xo1_pdiode_cascode cm_pdiode vbpc o1_pdiode_drain vdd sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ unit cascode
Xo1_p1 o1_p1_drain cm_pdiode vdd vdd sg13_hv_pmos w={pmos_width_o1} l={pmos_length_o1} as={pmos_width_o1*0.34u} ad={pmos_width_o1*0.34u} ps={2*(pmos_width_o1+0.34u)} pd={2*(pmos_width_o1+0.34u)} $ unit
Xo1_p1_cascode o1 vbpc o1_p1_drain vdd sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ unit cascode

* mirror o1 sink current
Xo1_ndiode o1_ndiode_drain cm_ndiode vss vss sg13_hv_nmos w={nmos_width_o1} l={nmos_length_o1} as={nmos_width_o1*0.34u} ad={nmos_width_o1*0.34u} ps={2*(nmos_width_o1+0.34u)} pd={2*(nmos_width_o1+0.34u)} $ unit, diode side
Xo1_ndiode_cascode cm_ndiode vbnc o1_ndiode_drain vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit cascode
Xo1_n1 o1_n1_drain cm_ndiode vss vss sg13_hv_nmos w={nmos_width_o1} l={nmos_length_o1} as={nmos_width_o1*0.34u} ad={nmos_width_o1*0.34u} ps={2*(nmos_width_o1+0.34u)} pd={2*(nmos_width_o1+0.34u)} $ unit
Xo1_n1_cascode o1 vbnc o1_n1_drain vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ unit cascode
.ends nitcur_out
