* Transresistance stage
.subckt nitcur_tr vdd vss inp inn a vcg vbn vbnc vbp vbpc
+ params: units=1 pmos_length_inp=4u pmos_length_inn=1u nmos_length_inn=2u compensation=0.4p
* units is the bias of each input in 10 uA units. Mirror lengths trade the
* mirror-gate pole against matching, so the signal path gets short ones and
* the open input long ones. compensation is CA at typical, in farads.
* Each device has one finger a unit, as in the bias block's replica, and its
* junctions are those of separate fingers until the layout exists.

* bias inp at vcm
* units of 24u/6u at vbn: three times the unit's length at its density, for matching
Xinp_sink inp vbn vss vss sg13_hv_nmos w={units*24u} l=6u ng={units} as={units*24u*0.34u} ad={units*24u*0.34u} ps={2*units*(24u+0.34u)} pd={2*units*(24u+0.34u)}
* 24u/1u a unit, the replica's density; wide for input conductance
Xinp_gate inp_drain vcg inp vss sg13_hv_nmos w={units*24u} l=1u ng={units} as={units*24u*0.34u} ad={units*24u*0.34u} ps={2*units*(24u+0.34u)} pd={2*units*(24u+0.34u)}

* mirror inp path into a
* unit density 8 squares a unit; length sets the gate pole
Xinp_mirror_diode inp_diode_source inp_drain vdd vdd sg13_hv_pmos w={units*8*pmos_length_inp} l={pmos_length_inp} ng={units} as={units*8*pmos_length_inp*0.34u} ad={units*8*pmos_length_inp*0.34u} ps={2*units*(8*pmos_length_inp+0.34u)} pd={2*units*(8*pmos_length_inp+0.34u)}
Xinp_mirror_diode_cascode inp_drain vbpc inp_diode_source vdd sg13_hv_pmos w={units*16u} l=1u ng={units} as={units*16u*0.34u} ad={units*16u*0.34u} ps={2*units*(16u+0.34u)} pd={2*units*(16u+0.34u)} $ unit cascodes, wide-swing
Xinp_mirror_output inp_output_source inp_drain vdd vdd sg13_hv_pmos w={units*8*pmos_length_inp} l={pmos_length_inp} ng={units} as={units*8*pmos_length_inp*0.34u} ad={units*8*pmos_length_inp*0.34u} ps={2*units*(8*pmos_length_inp+0.34u)} pd={2*units*(8*pmos_length_inp+0.34u)}
Xinp_mirror_output_cascode a vbpc inp_output_source vdd sg13_hv_pmos w={units*16u} l=1u ng={units} as={units*16u*0.34u} ad={units*16u*0.34u} ps={2*units*(16u+0.34u)} pd={2*units*(16u+0.34u)} $ sets RA with the NMOS side

* bias inn at vcm
Xinn_sink inn vbn vss vss sg13_hv_nmos w={units*24u} l=6u ng={units} as={units*24u*0.34u} ad={units*24u*0.34u} ps={2*units*(24u+0.34u)} pd={2*units*(24u+0.34u)} $ as the inp sink
Xinn_gate inn_drain vcg inn vss sg13_hv_nmos w={units*24u} l=1u ng={units} as={units*24u*0.34u} ad={units*24u*0.34u} ps={2*units*(24u+0.34u)} pd={2*units*(24u+0.34u)} $ as the inp gate

* mirror inn path down
Xinn_mirror_diode inn_diode_source inn_drain vdd vdd sg13_hv_pmos w={units*8*pmos_length_inn} l={pmos_length_inn} ng={units} as={units*8*pmos_length_inn*0.34u} ad={units*8*pmos_length_inn*0.34u} ps={2*units*(8*pmos_length_inn+0.34u)} pd={2*units*(8*pmos_length_inn+0.34u)} $ unit density
Xinn_mirror_diode_cascode inn_drain vbpc inn_diode_source vdd sg13_hv_pmos w={units*16u} l=1u ng={units} as={units*16u*0.34u} ad={units*16u*0.34u} ps={2*units*(16u+0.34u)} pd={2*units*(16u+0.34u)} $ unit cascodes
Xinn_mirror_output inn_output_source inn_drain vdd vdd sg13_hv_pmos w={units*8*pmos_length_inn} l={pmos_length_inn} ng={units} as={units*8*pmos_length_inn*0.34u} ad={units*8*pmos_length_inn*0.34u} ps={2*units*(8*pmos_length_inn+0.34u)} pd={2*units*(8*pmos_length_inn+0.34u)}
Xinn_mirror_output_cascode inn_turn vbpc inn_output_source vdd sg13_hv_pmos w={units*16u} l=1u ng={units} as={units*16u*0.34u} ad={units*16u*0.34u} ps={2*units*(16u+0.34u)} pd={2*units*(16u+0.34u)}

* sink inn path from a
* unit density 4 squares a unit; length sets the second gate pole of the inn path
* The cascodes run at the output stage's cascode density (0.5 uA/um), so that one vbnc
* leaves 100 mV to both these mirror bottoms and the output stage's diode cascodes.
Xinn_return_diode_cascode inn_turn vbnc inn_return_diode_source vss sg13_hv_nmos w={units*24u} l=1u ng={units} as={units*24u*0.34u} ad={units*24u*0.34u} ps={2*units*(24u+0.34u)} pd={2*units*(24u+0.34u)} $ 24u a unit, wide-swing
Xinn_return_diode inn_return_diode_source inn_turn vss vss sg13_hv_nmos w={units*4*nmos_length_inn} l={nmos_length_inn} ng={units} as={units*4*nmos_length_inn*0.34u} ad={units*4*nmos_length_inn*0.34u} ps={2*units*(4*nmos_length_inn+0.34u)} pd={2*units*(4*nmos_length_inn+0.34u)}
Xinn_return_output_cascode a vbnc inn_return_output_source vss sg13_hv_nmos w={units*24u} l=1u ng={units} as={units*24u*0.34u} ad={units*24u*0.34u} ps={2*units*(24u+0.34u)} pd={2*units*(24u+0.34u)} $ sets RA with the PMOS side
Xinn_return_output inn_return_output_source inn_turn vss vss sg13_hv_nmos w={units*4*nmos_length_inn} l={nmos_length_inn} ng={units} as={units*4*nmos_length_inn*0.34u} ad={units*4*nmos_length_inn*0.34u} ps={2*units*(4*nmos_length_inn+0.34u)} pd={2*units*(4*nmos_length_inn+0.34u)}

* compensate node a
Xca a vss cap_cmim w={sqrt(compensation/1.5e-3)} l={sqrt(compensation/1.5e-3)}
.ends nitcur_tr
