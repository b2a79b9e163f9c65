* Current operational amplifiers
.include nitcur_tr.sp
.include nitcur_out.sp

.subckt nitcur_coa vdd vss inp inn o1 o4 vcm vcg vbn vbnc vbp vbpc
+ inn_diode_top inn_output_top inn_return_diode_bottom inn_return_output_bottom
+ params: units=1 scale=0.5 pmos_length_inp=4u pmos_length_inn=1u nmos_length_inn=2u compensation=0.9p
+ pmos_resistor_width=1u pmos_resistor_length=161.6u nmos_resistor_width=0.5u nmos_resistor_length=195u
+ pmos_width_o4=10u pmos_length_o4=0.8u nmos_width_o4=10u nmos_length_o4=1u
+ pmos_width_o1=10u pmos_length_o1=0.8u nmos_width_o1=10u nmos_length_o1=1u
xtr vdd vss inp inn a vcg vbn vbnc vbp vbpc
+ inn_diode_top inn_output_top inn_return_diode_bottom inn_return_output_bottom nitcur_tr
+ units={units} scale={scale} pmos_length_inp={pmos_length_inp} pmos_length_inn={pmos_length_inn}
+ nmos_length_inn={nmos_length_inn} compensation={compensation}
+ pmos_resistor_width={pmos_resistor_width} pmos_resistor_length={pmos_resistor_length}
+ nmos_resistor_width={nmos_resistor_width} nmos_resistor_length={nmos_resistor_length}
xout vdd vss a o1 o4 vcm vbn vbnc vbp vbpc nitcur_out
+ pmos_width_o4={pmos_width_o4} pmos_length_o4={pmos_length_o4}
+ nmos_width_o4={nmos_width_o4} nmos_length_o4={nmos_length_o4}
+ pmos_width_o1={pmos_width_o1} pmos_length_o1={pmos_length_o1}
+ nmos_width_o1={nmos_width_o1} nmos_length_o1={nmos_length_o1}
.ends nitcur_coa

* size input follower
* The signal enters inp; six units an input hold the input conductance at 1 mS or more.
.subckt nitcur_coa_a vdd vss inp inn o1 o4 vcm vcg vbn vbnc vbp vbpc
xcoa vdd vss inp inn o1 o4 vcm vcg vbn vbnc vbp vbpc
+ inn_diode_top inn_output_top inn_return_diode_bottom inn_return_output_bottom nitcur_coa
+ units=6 scale=1 pmos_length_inp=1u pmos_length_inn=4u nmos_length_inn=6u compensation=7.2p
+ pmos_resistor_width=5u pmos_resistor_length=66.2u nmos_resistor_width=4u nmos_resistor_length=127u
+ pmos_width_o4=14u pmos_length_o4=1.2u nmos_width_o4=14u nmos_length_o4=1.4u
+ pmos_width_o1=20u pmos_length_o1=1.6u nmos_width_o1=20u nmos_length_o1=2u
.ends nitcur_coa_a

* size output follower
* The signal enters inn; its input errors count four times, so its units are half as wide.
.subckt nitcur_coa_b vdd vss inp inn o1 o4 vcm vcg vbn vbnc vbp vbpc
xcoa vdd vss inp inn o1 o4 vcm vcg vbn vbnc vbp vbpc
+ inn_diode_top inn_output_top inn_return_diode_bottom inn_return_output_bottom nitcur_coa
+ units=1 scale=0.5 pmos_length_inp=4u pmos_length_inn=1u nmos_length_inn=2u compensation=1.44p
+ pmos_resistor_width=1u pmos_resistor_length=161.6u nmos_resistor_width=0.5u nmos_resistor_length=195u
+ pmos_width_o4=20u pmos_length_o4=1.6u nmos_width_o4=20u nmos_length_o4=2u
+ pmos_width_o1=20u pmos_length_o1=1.6u nmos_width_o1=20u nmos_length_o1=2u

* bypass signal path degeneration
* 1.5 pF each; 1 pF cost loop B 0.2 deg at fast_hot, and 4 pF gained nothing.
Xinn_diode_bypass inn_diode_top vdd cap_cmim w=31.62u l=31.62u
Xinn_output_bypass inn_output_top vdd cap_cmim w=31.62u l=31.62u
Xinn_return_diode_bypass inn_return_diode_bottom vss cap_cmim w=31.62u l=31.62u
Xinn_return_output_bypass inn_return_output_bottom vss cap_cmim w=31.62u l=31.62u
.ends nitcur_coa_b
