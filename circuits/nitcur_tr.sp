* Transresistance stage
.subckt nitcur_tr vdd vss inp inn a vcg vbn vbnc vbp vbpc
+ inn_diode_top inn_output_top inn_return_diode_bottom inn_return_output_bottom
+ params: units=1 scale=0.5 pmos_length_inp=4u pmos_length_inn=1u nmos_length_inn=2u
+ pmos_resistor_width=1u pmos_resistor_length=161.6u nmos_resistor_width=0.5u nmos_resistor_length=195u
+ compensation=0.4p
* Each input carries units unit fingers of scale times COA A's width, 12 uA a unit at tt.
* The inn path's degenerated sources are ports, so that COA B can bypass its signal path.

* bias inp at vcm
Xinp_sink inp vbn vss vss sg13_hv_nmos w={units*scale*48u} l=12u ng={units} as={units*scale*48u*0.34u} ad={units*scale*48u*0.34u} ps={2*units*(scale*48u+0.34u)} pd={2*units*(scale*48u+0.34u)} $ 48u/12u a unit: four times the area of the replica's density, for matching
Xinp_gate inp_drain vcg inp vss sg13_hv_nmos w={units*scale*24u} l=1u ng={units} as={units*scale*24u*0.34u} ad={units*scale*24u*0.34u} ps={2*units*(scale*24u+0.34u)} pd={2*units*(scale*24u+0.34u)} $ 24u/1u a unit, the replica's density; wide for input conductance

* mirror inp path into a
* The PMOS mirrors sit in wells tied to their sources, so the drop adds no body effect.
Xinp_diode_resistor vdd inp_diode_top vss rppd w={pmos_resistor_width} l={pmos_resistor_length} $ 0.25 V at rest
Xinp_mirror_diode inp_diode_source inp_drain inp_diode_top inp_diode_top sg13_hv_pmos w={units*scale*16*pmos_length_inp} l={pmos_length_inp} ng={units} as={units*scale*16*pmos_length_inp*0.34u} ad={units*scale*16*pmos_length_inp*0.34u} ps={2*units*(scale*16*pmos_length_inp+0.34u)} pd={2*units*(scale*16*pmos_length_inp+0.34u)} $ 16 squares a unit: the low overdrive leaves the gate device room for the drop
Xinp_mirror_diode_cascode inp_drain vbpc_low inp_diode_source inp_diode_top sg13_hv_pmos w={units*scale*16u} l=1u ng={units} as={units*scale*16u*0.34u} ad={units*scale*16u*0.34u} ps={2*units*(scale*16u+0.34u)} pd={2*units*(scale*16u+0.34u)} $ unit cascodes, wide-swing
Xinp_output_resistor vdd inp_output_top vss rppd w={pmos_resistor_width} l={pmos_resistor_length} $ as the diode's
Xinp_mirror_output inp_output_source inp_drain inp_output_top inp_output_top sg13_hv_pmos w={units*scale*16*pmos_length_inp} l={pmos_length_inp} ng={units} as={units*scale*16*pmos_length_inp*0.34u} ad={units*scale*16*pmos_length_inp*0.34u} ps={2*units*(scale*16*pmos_length_inp+0.34u)} pd={2*units*(scale*16*pmos_length_inp+0.34u)} $ as the diode
Xinp_mirror_output_cascode a vbpc_low inp_output_source inp_output_top sg13_hv_pmos w={units*scale*16u} l=1u ng={units} as={units*scale*16u*0.34u} ad={units*scale*16u*0.34u} ps={2*units*(scale*16u+0.34u)} pd={2*units*(scale*16u+0.34u)} $ sets RA with the NMOS side

* bias inn at vcm
Xinn_sink inn vbn vss vss sg13_hv_nmos w={units*scale*48u} l=12u ng={units} as={units*scale*48u*0.34u} ad={units*scale*48u*0.34u} ps={2*units*(scale*48u+0.34u)} pd={2*units*(scale*48u+0.34u)} $ as the inp sink
Xinn_gate inn_drain vcg inn vss sg13_hv_nmos w={units*scale*24u} l=1u ng={units} as={units*scale*24u*0.34u} ad={units*scale*24u*0.34u} ps={2*units*(scale*24u+0.34u)} pd={2*units*(scale*24u+0.34u)} $ as the inp gate

* mirror inn path down
Xinn_diode_resistor vdd inn_diode_top vss rppd w={pmos_resistor_width} l={pmos_resistor_length} $ as the inp path's
Xinn_mirror_diode inn_diode_source inn_drain inn_diode_top inn_diode_top sg13_hv_pmos w={units*scale*16*pmos_length_inn} l={pmos_length_inn} ng={units} as={units*scale*16*pmos_length_inn*0.34u} ad={units*scale*16*pmos_length_inn*0.34u} ps={2*units*(scale*16*pmos_length_inn+0.34u)} pd={2*units*(scale*16*pmos_length_inn+0.34u)} $ the inp path's density
Xinn_mirror_diode_cascode inn_drain vbpc_low inn_diode_source inn_diode_top sg13_hv_pmos w={units*scale*16u} l=1u ng={units} as={units*scale*16u*0.34u} ad={units*scale*16u*0.34u} ps={2*units*(scale*16u+0.34u)} pd={2*units*(scale*16u+0.34u)} $ unit cascodes
Xinn_output_resistor vdd inn_output_top vss rppd w={pmos_resistor_width} l={pmos_resistor_length} $ as the diode's
Xinn_mirror_output inn_output_source inn_drain inn_output_top inn_output_top sg13_hv_pmos w={units*scale*16*pmos_length_inn} l={pmos_length_inn} ng={units} as={units*scale*16*pmos_length_inn*0.34u} ad={units*scale*16*pmos_length_inn*0.34u} ps={2*units*(scale*16*pmos_length_inn+0.34u)} pd={2*units*(scale*16*pmos_length_inn+0.34u)} $ as the diode
Xinn_mirror_output_cascode inn_turn vbpc_low inn_output_source inn_output_top sg13_hv_pmos w={units*scale*16u} l=1u ng={units} as={units*scale*16u*0.34u} ad={units*scale*16u*0.34u} ps={2*units*(scale*16u+0.34u)} pd={2*units*(scale*16u+0.34u)} $ unit cascodes

* sink inn path from a
* The cascodes run at the output stage's cascode density (0.5 uA/um), so that one vbnc
* leaves 100 mV to both these mirror bottoms and the output stage's diode cascodes.
Xinn_return_diode_cascode inn_turn vbnc_high inn_return_diode_source vss sg13_hv_nmos w={units*scale*24u} l=1u ng={units} as={units*scale*24u*0.34u} ad={units*scale*24u*0.34u} ps={2*units*(scale*24u+0.34u)} pd={2*units*(scale*24u+0.34u)} $ 24u a unit, wide-swing
Xinn_return_diode inn_return_diode_source inn_turn inn_return_diode_bottom vss sg13_hv_nmos w={units*scale*4*nmos_length_inn} l={nmos_length_inn} ng={units} as={units*scale*4*nmos_length_inn*0.34u} ad={units*scale*4*nmos_length_inn*0.34u} ps={2*units*(scale*4*nmos_length_inn+0.34u)} pd={2*units*(scale*4*nmos_length_inn+0.34u)} $ 4 squares a unit; length sets the second gate pole of the inn path
Xinn_return_diode_resistor inn_return_diode_bottom vss vss rppd w={nmos_resistor_width} l={nmos_resistor_length} $ 0.6 V at rest
Xinn_return_output_cascode a vbnc_high inn_return_output_source vss sg13_hv_nmos w={units*scale*24u} l=1u ng={units} as={units*scale*24u*0.34u} ad={units*scale*24u*0.34u} ps={2*units*(scale*24u+0.34u)} pd={2*units*(scale*24u+0.34u)} $ sets RA with the PMOS side
Xinn_return_output inn_return_output_source inn_turn inn_return_output_bottom vss sg13_hv_nmos w={units*scale*4*nmos_length_inn} l={nmos_length_inn} ng={units} as={units*scale*4*nmos_length_inn*0.34u} ad={units*scale*4*nmos_length_inn*0.34u} ps={2*units*(scale*4*nmos_length_inn+0.34u)} pd={2*units*(scale*4*nmos_length_inn+0.34u)} $ as the diode
Xinn_return_output_resistor inn_return_output_bottom vss vss rppd w={nmos_resistor_width} l={nmos_resistor_length} $ as the diode's

* lower PMOS cascode gates by the drop
* A copy of the bias block's vbpc branch on its own resistor. The copy's sink sees less
* drain voltage and runs 2 % low, so its resistor drops 16 mV more than the mirrors'.
Xvbpc_low_resistor vdd vbpc_low_top vss rppd w=0.5u l=52u $ 26.6 kOhm, 0.266 V at 10 uA; narrow, since its mismatch moves only the cascode gates
Xvbpc_low_diode vbpc_low vbpc_low vbpc_low_top vbpc_low_top sg13_hv_pmos w=4.6u l=3.2u as=1.564p ad=1.564p ps=9.88u pd=9.88u $ copy of the vbpc diode, in its own well as the mirrors
Xvbpc_low_sink_cascode vbpc_low vbnc vbpc_low_tail vss sg13_hv_nmos w=16u l=1u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ copy of the reference cascode
Xvbpc_low_sink vbpc_low_tail vbn vss vss sg13_hv_nmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u $ unit, 10 uA

* raise NMOS cascode gates by the drop
Xvbnc_high_source vbnc_high_drain vbp vdd vdd sg13_hv_pmos w=16u l=2u as=5.44p ad=5.44p ps=32.68u pd=32.68u $ copy of the vbnc source, 10 uA
Xvbnc_high_cascode vbnc_high vbpc vbnc_high_drain vdd sg13_hv_pmos w=32u l=1u as=10.88p ad=10.88p ps=64.68u pd=64.68u $ copy of the vbnc cascode
Xvbnc_high_diode vbnc_high vbnc_high vbnc_high_bottom vss sg13_hv_nmos w=4u l=5.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ copy of the vbnc diode
Xvbnc_high_resistor vbnc_high_bottom vss vss rppd w=0.5u l=114.4u $ 58.5 kOhm, 0.6 V at 10 uA

* compensate node a
Xca a vss cap_cmim w={sqrt(compensation/1.5e-3)} l={sqrt(compensation/1.5e-3)}
.ends nitcur_tr
