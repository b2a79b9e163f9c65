* Current operational amplifiers
.include nitcur_tr.sp
.include nitcur_out.sp

.subckt nitcur_coa vdd vss inp inn o1 o4 vcm vcg vbn vbnc vbp vbpc
+ params: units=1 pmos_length_inp=4u pmos_length_inn=1u nmos_length_inn=2u compensation=0.9p
+ pmos_width_o4=10u pmos_length_o4=0.8u nmos_width_o4=10u nmos_length_o4=1u
+ pmos_width_o1=10u pmos_length_o1=0.8u nmos_width_o1=10u nmos_length_o1=1u
xtr vdd vss inp inn a vcg vbn vbnc vbp vbpc nitcur_tr units={units}
+ pmos_length_inp={pmos_length_inp} pmos_length_inn={pmos_length_inn}
+ nmos_length_inn={nmos_length_inn} compensation={compensation}
xout vdd vss a o1 o4 vcm vbn vbnc vbp vbpc nitcur_out
+ pmos_width_o4={pmos_width_o4} pmos_length_o4={pmos_length_o4}
+ nmos_width_o4={nmos_width_o4} nmos_length_o4={nmos_length_o4}
+ pmos_width_o1={pmos_width_o1} pmos_length_o1={pmos_length_o1}
+ nmos_width_o1={nmos_width_o1} nmos_length_o1={nmos_length_o1}
.ends nitcur_coa

* size input follower
* Six units (60 uA) an input aim at 1 mS or more at slow_cold, which no bench measures yet.
* The signal enters inp, so its mirror is short for a high gate pole, and the idle inn path
* is long for matching.
* CA of 7.2 pF puts loop A's crossover near 8 MHz at tt and 9 MHz at fast_hot. It scales with
* the output stage's idle current, which sets the stage transconductance.
* The output units keep the first cut's W/L and take area only, because a higher overdrive
* lifts the diode nodes at the 25 uA peak until the driver leaves saturation.
* o4 is inside loop A and its diode node carries five gates: about twice the first cut's area
* is what loop A's margin at fast_hot allows.
* o1 lies outside both loops: four times the area, since nine times cost 2.6 dB of hd3 at
* slow_cold through the diode node's gate current, which no loop corrects.
.subckt nitcur_coa_a vdd vss inp inn o1 o4 vcm vcg vbn vbnc vbp vbpc
xcoa vdd vss inp inn o1 o4 vcm vcg vbn vbnc vbp vbpc nitcur_coa
+ units=6 pmos_length_inp=1u pmos_length_inn=4u nmos_length_inn=6u compensation=7.2p
+ pmos_width_o4=14u pmos_length_o4=1.2u nmos_width_o4=14u nmos_length_o4=1.4u
+ pmos_width_o1=20u pmos_length_o1=1.6u nmos_width_o1=20u nmos_length_o1=2u
.ends nitcur_coa_a

* size output follower
* One unit (10 uA) an input keeps the input offset low, since it counts four times.
* The signal enters inn, so that path has the short mirrors: 1.5 um and 3 um ones left loop B
* 54 degrees at fast_hot.
* CA is a fifth of COA A's, as loop B closes through o1 with a quarter of A's loop gain.
* o1 is inside loop B, but its diode node carries only two gates, so it takes four times the
* first cut's area. o4 lies outside both loops: four times the area, since nine times cost
* 5.3 dB of hd3 at slow_cold.
.subckt nitcur_coa_b vdd vss inp inn o1 o4 vcm vcg vbn vbnc vbp vbpc
xcoa vdd vss inp inn o1 o4 vcm vcg vbn vbnc vbp vbpc nitcur_coa
+ units=1 pmos_length_inp=4u pmos_length_inn=1u nmos_length_inn=2u compensation=1.44p
+ pmos_width_o4=20u pmos_length_o4=1.6u nmos_width_o4=20u nmos_length_o4=2u
+ pmos_width_o1=20u pmos_length_o1=1.6u nmos_width_o1=20u nmos_length_o1=2u
.ends nitcur_coa_b
