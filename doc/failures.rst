Design failures
===============

These notes keep each failure met while building Nitcur, with its cause and its fix, in the order they were met. Figures are from ``signoff sim`` runs of the benches in ``signoff/nitcur.toml`` at the corner named. Up to the notes on the drawn core they are from the schematic, with its estimated wire loads, and after them from the extracted core, unless a note says otherwise.

Loop phase margin at fast_hot
-----------------------------

The first cut gave COA A a CA of 2 pF and COA B 0.4 pF. Loop A crossed at 17 MHz at tt and 21 MHz at fast_hot, with 43 and 35 degrees of margin. A node-by-node AC run at fast_hot outside CI showed the cause: the o4 diode nodes of COA A, which carry five gates at about 4 uA, put a pole near 45 MHz, only two to three times the crossover.

The attempts, with pm_a_deg and pm_b_deg at tt, slow_cold and fast_hot:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Loop A (deg)
     - Loop B (deg)
     - Result
   * - CA 2 pF and 0.4 pF
     - 43.3, 51.6, 34.7
     - 53.4, 60.2, 45.8
     - missed
   * - CA 3 pF and 0.6 pF
     - 57.0, 63.2, 50.3
     - 61.8, 66.8, 55.9
     - missed at fast_hot
   * - CA 3 pF and 0.6 pF, a-side drivers of the output stage twice as wide
     - 50.8, 58.7, 42.4
     - 54.6, 61.4, 46.9
     - worse, because the wider drivers raised the stage transconductance and both crossovers more than they moved the diode poles
   * - CA 4.5 pF and 0.9 pF
     - 67.2, 71.6, 62.4
     - 67.4, 71.3, 62.8
     - met, kept

The fix moves the crossovers below the plan's targets (loop A 6.3 to 10.2 MHz, loop B 6.1 to 9.1 MHz). The corner at tt moved from 0.909 to 0.915 MHz and hd3 at slow_cold from -54.1 to -47.7 dBc, because less loop gain is left at 100 kHz.

Output offset
-------------

The first cut gives 1.77 uA sigma over the 30 samples at tt, against the specification's 1.0 uA. A hand estimate from kit matching and the tt operating point puts the largest terms in the o1 halves of both COAs (0.95 uA each after the factor of four), the short inn-path mirrors of COA B (1.14 uA after the factor of four) and the o4 halves (0.75 uA each). The output units run at about 4 uA with gm/I of 11 to 16 per volt (a DC sweep of one unit at tt, outside CI), so 1.8 % to 3.6 % of current mismatch a unit follows from kit matching.

None of the attempts below is in the committed circuit. Offset and DC gain sigma are from the offset bench at tt.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Offset sigma
     - dc_gain sigma
     - What else moved
   * - Two diode units a half in every output mirror, so that each output unit idles at half the driver current, larger o1 units, CA 2.7 pF and 0.54 pF, longer inn mirrors in COA B
     - 1.02 uA
     - 1.86 %
     - pm_b_deg 51.8 at fast_hot
   * - As above, with a longer inp mirror in COA A, still longer inn mirrors in COA B and CA of COA B 0.8 pF
     - 0.842 uA
     - 1.87 %
     - pm_b_deg 52.0 at fast_hot
   * - As above, CA of COA B 1.0 pF and a longer idle inn path in COA A
     - 0.816 uA
     - 1.87 %
     - hd3 -32.2 dBc at slow_cold, because node a clipped at 0.15 V when the drivers had to carry twice the signal current
   * - As above, followers and drivers twice as wide
     - 0.789 uA
     - 2.02 %
     - pm_deg 53.3 at fast_hot and hd3 -43.8 dBc at slow_cold
   * - As above, output units at lower overdrive
     - not run
     - not run
     - hd3 -41.2 dBc at slow_cold
   * - First cut with o1 units of PMOS 4u/2u and NMOS 2u/4u (gm/I near 5 per volt), inn mirrors of COA B at 1.5 um and 3 um, inp mirror of COA A at 1.5 um
     - 1.38 uA
     - 2.06 %
     - pm_deg 54.1 at tt and 45.7 at fast_hot (loop B); with the inn mirrors of COA B back at 1 um and 2 um, 54.4 at fast_hot

Every attempt that reached the offset limit lost either the loop B margin at fast_hot or hd3 at slow_cold. The last attempt shows the trade on its own: lower gm/I in the o1 units and longer inn mirrors cut the offset by a fifth, and each cost loop B about eight degrees at fast_hot, because both sit on loop B's path. Halving the current of each output unit halves the loop transconductance, so CA of COA B had to come down for margin and the loop gain at 100 kHz fell with it. The committed design keeps the first cut's output stage, and offset_sigma stays an open item with 1.77 uA.

DC operating point at slow_cold
-------------------------------

The drift bench at slow_cold (ss, 3.0 V, -40 C) stopped with "Transient op failed, timestep too small", after gmin stepping and source stepping had failed. The same circuit starts up and settles in the supply bench's transient from 0 V. Two changes were tried.

- Setting ``gminsteps=50`` in the options of every run let the slow_cold runs converge, but it moved the tt and fast_hot runs from gmin stepping to ngspice's transient fallback as well. The planted compensation fault then oscillated in that fallback at fast_hot and settled at a rail, so the loop bench gave no figure instead of a failing margin. The option was dropped.
- The bench reference was made compliant (next note). With it, the transient fallback settles at slow_cold with the default options, while tt and fast_hot converge by gmin stepping.

The operating point at slow_cold still came only from the transient fallback, which ``signoff`` notes on each such run. Its cause was found later (DC operating point at slow_cold, mended).

Reference current during power-up
---------------------------------

With the supply ramped from 0 V, the ideal 10 uA reference drove iref to 15 V, because nothing in an unpowered core can sink it. The bench reference now gives its 10 uA only while iref is more than 0.3 V below its own supply, as a transistor source would.

Measurement tolerances
----------------------

The unit tests of the measurements failed in three places while they were written, each on a known answer.

- Tian's loop gain from ngspice output at a loop gain near 1e-6 differed by more than 1e-5 in absolute terms, because ngspice prints nine digits. The test compares such points with an absolute tolerance of 1e-5.
- The corner drift interpolated between 20 points a decade was off by more than the drift it measured, so the drift bench sweeps 100 points a decade.
- The return difference D of Tian's method loses digits by cancellation when the loop gain is near 1e-8, so the test holds it to a relative 1e-6.

Output stage for linearity and matching
---------------------------------------

This section keeps the second stage's attempts on the output stage and COA B's input paths, made to widen the hd3 margin at slow_cold and then to spend it on offset and gain spread. The topology stayed the first cut's: a buffered gate drive of the loop-internal arrays was not built, because the review of the changed plan found its diode loop unstable (-31 to +14 degrees without compensation) and, once compensated, lagging 43 to 101 degrees at 10 MHz against 15 degrees for a plain diode.

Offset and dc_gain sigma come from the offset bench at tt, 30 samples a draw, with the draws named by their ``--seed`` and pooled by variance. Phase margin is the loop bench's pm_deg at fast_hot, hd3 is the hd3 bench at slow_cold, and supply current is the supply bench at tt. The first cut gives 2.01 uA over 120 samples, dc_gain sigma 2.8 %, 62.4 degrees, -47.7 dBc and 0.567 mA.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Offset sigma
     - dc_gain sigma
     - pm, fast_hot
     - hd3, slow_cold
     - Result
   * - Follower bias twice (20u and 40u sources), CA twice (9 pF and 1.8 pF), arrays as in the first cut
     - 2.89 uA (seeds 0 and 1: 2.62, 3.14)
     - 1.86 %
     - 67.0 deg
     - -68.6 dBc
     - missed: the drivers and every output unit idle at about twice the current, so the mismatch current of each unit nearly doubles; 0.754 mA
   * - Follower bias 1.4 times, CA 1.4 times, output units at a high overdrive (W/L 1.5 to 2.5, lengths 1.6 to 3 um)
     - not run
     - not run
     - 60.9 deg
     - -17.8 dBc
     - failed: at the 25 uA peak the units' gate-source voltage lifts the diode nodes until the driver that feeds them leaves saturation (gain_100k 0.88)
   * - Follower bias 1.4 times, CA 6.3 pF and 1.26 pF, loop-internal arrays (A o4, B o1) at 1.5 times the area and arrays outside the loops (A o1, B o4) at 9 times, all at the first cut's W/L
     - 1.77 uA (seeds 0 and 1: 1.56, 1.96)
     - 1.39 %
     - 63.5 deg
     - -46.7 dBc
     - missed hd3 margin: with the outer arrays at the first cut's size hd3 is -53.6 dBc; A o1 alone at 9 times gives -50.9 dBc and B o4 alone -48.3 dBc, because the gate current of a large diode node is not corrected by any loop
   * - As above, outer arrays and B o1 at 4 times the area, COA A's inp mirror at 2 um and COA B's inn mirrors at 2 um and 4 um
     - not run
     - not run
     - 38.8 deg
     - stopped
     - failed: loop B lost 20 degrees and loop A 9 degrees to the longer input mirrors; hd3 at slow_cold stopped with "timestep too small"
   * - As above with the input mirrors of the first cut
     - 1.81 uA (seeds 0 and 1: 1.56, 2.03)
     - 1.34 %
     - 58.2 deg
     - -51.3 dBc
     - met every row; offset hardly moved, because the higher idle current raised the loop-internal arrays' share
   * - As above, A o4 at twice the area, COA B's inn mirrors at 1.5 um and 3 um with CA of COA B 1.5 pF, then the same mirrors 4.5 um wide
     - not run
     - not run
     - 53.6 and 50.5 deg
     - -51.1 and -51.7 dBc
     - failed loop B's margin both ways
   * - Kept: follower bias 16u and 32u (drivers and units idle at 7.9 uA at tt), CA 7.2 pF and 1.44 pF, A o4 at twice the area, B o1, A o1 and B o4 at 4 times, input mirrors of the first cut
     - 1.71 uA (seeds 0 to 3: 1.57, 2.06, 1.41, 1.74)
     - 1.29 %
     - 59.6 deg
     - -55.6 dBc
     - every other row met at every corner; 0.677 mA
   * - As kept, A o4 at 2.6 to 2.8 times the area
     - not run
     - not run
     - 58.7 deg
     - stopped
     - failed: hd3 at slow_cold stopped with "timestep too small"

Offset by device group, from runs of our own on the fifth row's circuit with the kit's mismatch switched off (mm_ok=0) everywhere but one group, 16 samples a group: A o4 0.88, B inn path 0.90, B o1 0.72, B o4 0.63, A inp path 0.49, A o1 0.46, A inn path 0.21, B inp path 0.19 and the bias block 0.13 uA; the followers and drivers 0.001 uA.

The true sigma of 0.8 uA was not reached: the best is 1.71 uA over 120 samples. Its floor is set by groups that sit inside the loops. A o4, B o1 and COA B's inn path each put a pole on a loop that keeps only 59.6 degrees at fast_hot, so their area cannot grow further. A higher overdrive would cut their mismatch current at the same pole, but it takes the drivers out of saturation at the peak. The idle current that buys hd3 raises every unit's mismatch current. The outer arrays could take more area only if hd3 had margin left to pay for their gate current. The next step is a change of topology that meets the review's findings: a diode loop of low gain, or a larger bus follower current within the supply budget.

Headroom at fast_hot
--------------------

The headroom bench lists every MOS of the filter at rest and takes the least vds - vdsat. On the first cut it gave 93.3 mV at tt (COA B's inp_mirror_diode), 155.3 mV at slow_cold (COA A's inn_return_diode) and 29.9 mV at fast_hot (COA B's inp_mirror_diode), against 100 mV. The cascode biases set every mirror drain by 10 uA through a 35 kOhm rppd: the bcs resistor left 0.30 V at fast_hot, where the hot mirrors' vdsat had risen to 0.27 V.

Tracking the transresistance mirrors' vdsat alone does not mend it. The same vbnc and vbpc also bias the output stage's wide-swing diode cascodes, whose own room is the diode unit's vgs less the drain level, and that vgs falls to 0.61 V hot. The transresistance cascodes run at four times the output stage's current density, so their vgs is about 90 mV higher for the same gate. Taken from the operating points at each corner, the window in which every mirror bottom and every diode cascode keeps 100 mV is 31 mV (NMOS) and 88 mV (PMOS) wide at tt, 140 and 227 mV at slow_cold, and -81 and -43 mV at fast_hot. Its centre sits a fixed 14 mV (NMOS) and 50 mV (PMOS) from where the resistors put the drains at all three corners.

The bias now centres both windows: 35 kOhm for vbnc and 39 kOhm for vbpc, with the bias block's own cascodes two units wide. The least margin is 112.2 mV at tt, 162.5 mV at slow_cold and 58.9 mV at fast_hot (COA B's o1_ndiode_cascode, with COA A's transresistance return diode 1 mV above it). The row stays open: at fast_hot it needs a change in the COA stages, for example transresistance cascodes at the output stage's current density, or separate cascode biases for the output stage.

DC operating point at slow_cold, mended
---------------------------------------

With both COAs on the bias block, gmin and source stepping failed at slow_cold and every bench there took ngspice's transient fallback. None of these options changed that: itl1=1000, itl6=200, gminsteps=20, gminfactor=2 and 1.3, gmin=1e-13, abstol=1e-11, vntol=1e-5, rshunt=1e12, klu, noopiter, reltol=1e-3. Each COA alone on the bias converged. Buffering each bias net of COA B in turn with an ideal copy found the cause: only a shared vbnc failed. vbnc is made from vbp and vbpc, and both of those were made through NMOS cascodes whose gate was vbnc, so the bias block held a circle with a state at zero that the stepping could not leave once both COAs loaded vbnc.

The sink cascodes of vbp and vbpc now take their gate from vcm, which the supply divider makes with no help from the bias. Every bench at every corner now converges by gmin stepping or directly, with no transient fallback. The sinks' drains moved from about 0.33 V to 0.56 V (slow_cold) to 0.96 V (fast_hot), which raised the vbp and vbpc currents by 1 to 3 %; the resistors of vbnc and vbpc were set again for the headroom window afterwards.

Start-up with the reference
---------------------------

The supply bench ramped vdd while the bench reference sat on a fixed 3.3 V, and the load returned to a fixed vdd/2: at vdd = 0.4 V, iref was driven toward 3.3 V and the load pushed current into the unpowered output. Both now follow vdd: the reference source's own supply is a copy of vdd, and the load's level is half of it. The start-up bench ramps vdd and the reference from 0 V over 1 ms, then steps the input by 20 uA: the DC gain of the step is 0.99916 at tt, 0.99908 at slow_cold and 0.99899 at fast_hot.

A 1 ms ramp at tt was reported to stop with "timestep too small" near vdd = 1.2 V. It did not stop in these runs: the first cut's supply bench with a 1 ms ramp (20 ns step, fixed reference) and the start-up bench with the old and the new fixture all ran through at tt. The cause was not found, and no fix is claimed for it.

Drawn core: off-grid shapes
---------------------------

The first DRC run of the drawn core found 70,000 shapes off the 5 nm grid. The compensation capacitors take their side from the square root of their capacitance (54.77 um for COA A), and the script placed the tab and the rows above such a capacitor at that side, so every cell above it sat off the grid. The script now snaps every size it hands to the kit's cells and every coordinate it draws to 5 nm.

Drawn core: well and thick oxide at a row's end tie
---------------------------------------------------

NW.e1 (NWell 0.62 um around a tie inside thick oxide) and TGO.a (thick oxide 0.27 um beyond Activ) failed at every row that ends in a tie. The well of a group and the row's thick-oxide shape ran from box edge to box edge, and a tie's box reaches only 0.24 um (ntap1) or 0.03 um (ptap1) beyond its Activ. The well now reaches 0.4 um beyond the boxes of its group, and the thick oxide 0.8 um beyond the row.

Drawn core: lone via pads
-------------------------

M2.d, M3.d and M4.d (least area 0.144 um2) failed at the eight stacks that lift the capacitor plates to Metal1: the kit's via_stack leaves 0.29 x 0.20 um pads on the middle metals. Each such stack now gets a 0.4 um square on Metal2 to Metal4.

Drawn core: PMOS rows tied only at their ends
---------------------------------------------

LU.a (P+ in a well within 20 um of a well tie) failed in the long PMOS rows: COA A's mirror rows of twelve fingers and the output rows of fourteen had ties only at both ends. The ties now stand every four to six fingers, placed symmetrically so that each common-centroid group keeps its centre.

Drawn core: trunks beside the columns
-------------------------------------

With each column's Metal3 trunks in a strip at its right side, every track ran from its devices to that strip: the trunks took 30 % of the width, the core measured 416 x 270 um, and the extraction gave 4.7 pF of wiring. The trunks now stand over the middle of their nets' terminals, each in the nearest slot that is free over its height, clear of the capacitors' via stacks. The core measures 315 x 270 um and the extraction gives 3.3 pF. A track whose trunk stood right above its one strap was then 0.4 um long and failed M2.d; every track is now at least 0.6 um long.

Drawn core: N+ beyond 20 um of a tie
------------------------------------

The kit's deck passed LU.b, but the project's own measurement gave 23.6 um from the middle of COA B's input sinks to the nearest substrate tie, and 20.3 um in COA A's return mirror. The deck passes an N+ area when any part of it lies within 20 um of a tie, while the measurement takes every point; both rows had five 6 um-long devices between two ties. A tie now stands after every second to fourth device there, symmetrically in each group, and the measurement gives 17.6 um.

Drawn core: operating point of the extracted core at slow_cold
--------------------------------------------------------------

With the extracted core in place of the schematic blocks (a local copy of ``signoff/nitcur.toml`` whose library listed nitcur_core with its layout, not committed), the loop bench at slow_cold stopped with "Transient op failed, timestep too small" at the operating point of its second AC run, after gmin and source stepping had failed; its first AC run had reached the operating point by the transient fallback. The extraction of the first placement gave 68.4 degrees there, and the schematic without wire loads gives 72.2 degrees through the same fallback. The cause was the operating point at slow_cold, which then rested on ngspice's transient fallback, not a wiring fault: LVS matched, and the same extraction gave every other figure tried. With the bias block's circle broken (DC operating point at slow_cold, mended), the loop bench on the extracted core converges at slow_cold and gives 66.2 degrees.

Headroom at fast_hot, mended
----------------------------

The transresistance stage's NMOS cascodes (inn_return_diode_cascode and inn_return_output_cascode) now run at the output stage's cascode density, about 0.5 uA/um at tt: 24 um a unit instead of 8 um. At the same vbnc their gate-source voltage is about 75 mV lower at fast_hot (schematic), and the return mirrors below them get that much more room, so one vbnc now leaves 100 mV both to those mirrors and to the output stage's NMOS diode cascodes. The bias block's vbnc replica moved to the same density (20 um at 10 uA instead of 8 um), and vbnc's resistor went from 35 to 39.5 kOhm to centre the NMOS window. The PMOS side needed no new size: at fast_hot it had 66 mV to spare at rest (81 mV at the transresistance mirrors, 185 mV at the output stage's PMOS diode cascodes, schematic), so vbpc's resistor went from 39 to 44 kOhm, which moves the PMOS mirror drains about 50 mV further from vdd. The ports and the topology are unchanged.

Figures are from the core extracted in each run: ``make layout``, then ``signoff sim signoff/nitcur.toml BENCH --corner C -j 2``. Headroom is the least vds - vdsat and its device.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Headroom, tt
     - Headroom, slow_cold
     - Headroom, fast_hot
     - pm, fast_hot
     - hd3, slow_cold
     - Result
   * - Starting point (Headroom at fast_hot)
     - 114.3 mV, COA A's inn_return_diode
     - 164.7 mV, COA A's inn_return_diode
     - 61.8 mV, COA A's inn_return_diode
     - 57.2 deg
     - -55.7 dBc
     - missed at fast_hot
   * - Transresistance NMOS cascodes 24 um a unit, vbnc replica 20 um, vbnc resistor 39.5 kOhm, vbpc resistor 44 kOhm
     - 162.2 mV, COA B's o4_ndiode_cascode
     - 200.2 mV, the bias amplifier's load
     - 114.3 mV, COA B's o4_ndiode_cascode (COA A's inn_return_diode 117.9 mV, the PMOS mirrors and diode cascodes 132 to 136 mV)
     - 57.0 deg
     - -55.7 dBc
     - met, kept

Cascodes of 32 um a unit gave the return mirrors 14 mV more on the schematic (150 mV against 136 mV at fast_hot, before the resistor moved), about 7 mV on each side of the centred window, but make a row 32 um tall. 24 um is the output stage's density and the height of the stage's other NMOS rows.

The other rows hold on the extracted core. loop_pm gives 61.9, 66.2 and 57.0 deg at tt, slow_cold and fast_hot, with loop B's crossover at fast_hot at 8.24 MHz (8.31 MHz before). hd3 at slow_cold gives -55.68 dBc (-55.74 dBc before) with a gain of 0.9911. At tt the corner is 0.9206 MHz, the DC gain 0.99958 and the supply current 0.678 mA (0.677 mA before). bias_loop_pm at fast_hot gives 76.4 deg. At two hot crossings, outside the rows, headroom gives 111.5 mV (ff, 3.0 V, 85 C, bcs passives) and 108.7 mV (ss, 3.0 V, 85 C, wcs passives), both at COA B's o4_ndiode_cascode.

The cascode row of COA A grew from 8 um to 24 um tall, and ``make rules`` then put the middle of that row 19.90 um from a substrate tie, against 20 um. A tie now stands in the middle of the row, between the two halves of its common-centroid pattern, and the figure is 17.62 um again. The core measures 338.2 x 327.9 um (338.2 x 302.9 um before); DRC has no error and LVS matches.

Rule measurement between two wide lines
---------------------------------------

The first version of the wide-line spacing measurement checked every shape of a layer against the wide parts of that layer in one call. Two drawn rule measurements of the core, written apart and run on the same GDS, agreed on LU.b (17.62 um) but not on the spacing: one found 0.50 um on Metal3 and 0.60 um on Metal4, the other no such pair. KLayout's two-layer check finds nothing between two wide lines, because each lies in both layers. The measurement now takes one wide part at a time against the rest of the layer, and a known-answer test with two wide lines at 0.23 um and 0.5 um failed before the change and passes after it.

Layout builds at once
---------------------

The first clean run of CI failed one planted fault with no catch: its layout build stopped with "No such file or directory: '/tmp/SVaricap_code_pre.py'". ``signoff`` builds the two circuit faults' layouts at the same time, and the kit's cell library writes each preprocessed module under a fixed name in the temporary folder and deletes it after loading, so one build deleted the other's file. The layout script now gives each build a temporary folder of its own; four builds started together all wrote the core.

Headroom at the crossings
-------------------------

With the drawn core, headroom met its row at the three sign-off corners but gave 35.3 mV at ff_wcs (ff, 3.6 V, 85 C, wcs passives), at COA B's o4_ndiode_cascode. vbnc and vbpc were each a replica cascode diode on top of an rppd resistor carrying 10 uA, so the drain level of every mirror bottom followed the resistor corner, while the room of the output stage's diode cascodes, the diode unit's vgs less that level, follows the MOS corner. Schematic runs at the crossings showed the window that keeps 100 mV on both sides: on the NMOS side it is 32 mV wide at ff and 85 C and sits near 0.36 V, and the wcs resistor put the mirror drains 79 mV above its middle. The PMOS diode cascodes gave 45.6 mV there as well.

Each bias is now one long diode-connected MOS at 10 uA, with no resistor: the mirror drain level is its vgs less the unit cascode's, a difference of two overdrives that moves with the MOS corner. A triode MOS in place of each resistor was not built, because the headroom row counts every conducting MOS and a device in triode fails it by itself. The diode sizes were set on the schematic at ff and 85 C, the narrowest window, and the other points checked there before each extracted run. The ports, the start-up device and the vcm gates of the vbp and vbpc sink cascodes are unchanged. The layout lost the eight rppd pieces of the two resistors; the diodes keep their places in the bias rows.

Figures are from the core extracted in each run: ``make layout``, then ``signoff sim signoff/nitcur.toml headroom --corner C -j 2`` (ff 3.0 V 85 C is fast_hot at ``--at vdd=3.0``, ss 3.0 V 85 C is slow_cold at ``--at temp=85``) and ``signoff sim crossings/nitcur_crossings.toml headroom --corner C -j 2``. Start-up is the DC gain of ``signoff sim signoff/nitcur_core.toml startup`` at tt, slow_cold and fast_hot.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Headroom, tt
     - Headroom, slow_cold
     - Headroom, fast_hot
     - Headroom, ss_bcs
     - Headroom, ff_wcs
     - Headroom, ff 3.0 V 85 C
     - Headroom, ss 3.0 V 85 C
     - pm, fast_hot
     - hd3, slow_cold
     - Start-up
     - Result
   * - Starting point: replica diodes on 39.5 and 44 kOhm
     - 162.2 mV, COA B's o4_ndiode_cascode
     - 200.2 mV, the bias amplifier's load
     - 114.3 mV, COA B's o4_ndiode_cascode
     - 148.0 mV (COA A's inn_return_diode on the schematic)
     - 35.3 mV, COA B's o4_ndiode_cascode
     - 111.5 mV, COA B's o4_ndiode_cascode
     - 108.7 mV, COA B's o4_ndiode_cascode
     - 57.0 deg
     - -55.7 dBc
     - not run
     - missed at ff_wcs
   * - vbnc from an NMOS diode 2 um / 2.65 um, vbpc from a PMOS diode 2 um / 1.6 um, both resistors gone
     - 111.8 mV, COA A's inn_return_diode
     - 104.3 mV, COA A's inn_return_diode
     - 112.2 mV, COA B's o4_ndiode_cascode
     - 104.3 mV, COA A's inn_return_diode
     - 112.2 mV, COA B's o4_ndiode_cascode
     - 107.4 mV, COA B's o4_ndiode_cascode
     - 128.0 mV, COA A's inn_return_diode
     - 57.0 deg
     - -56.2 dBc
     - 0.99928, 0.99930, 0.99920
     - met
   * - Both diodes longer for matching, NMOS 4 um / 5.4 um, PMOS 4.6 um / 3.2 um
     - 113.5 mV, COA A's inn_return_diode
     - 110.9 mV, COA A's inn_return_diode
     - 114.2 mV, COA B's o4_ndiode_cascode
     - 110.9 mV, COA A's inn_return_diode
     - 114.2 mV, COA B's o4_ndiode_cascode
     - 109.5 mV, COA B's o4_ndiode_cascode
     - 127.6 mV, COA A's inn_return_diode
     - 57.0 deg
     - -56.2 dBc
     - 0.99929, 0.99932, 0.99919
     - met, kept

The first diodes of 3 to 5 um2 left a vth sigma of 2.5 to 3 mV against a window of 25 to 32 mV at the hot ff points. About four times their area brings it to 1.2 mV (PMOS) and 1.5 mV (NMOS), and the longer channels moved vgs, so both W/L were set again: on the schematic the NMOS mirror drains now sit within 3 mV of the middle of the ff windows, and the PMOS side keeps 115 mV or more at every point.

The least margin now falls at the cold corners on the transresistance return mirror and at the hot ff points on the output stage's diode cascode, because a difference of two overdrives rises with temperature while the window's middle falls by about 40 mV from -40 C to 85 C (ss, schematic). The ss_bcs and slow_cold figures are equal and so are the fast_hot and ff_wcs figures: no resistor sets a cascode bias any more.

The other rows hold on the extracted core of the kept design. loop_pm gives 61.7, 66.0 and 57.0 deg at tt, slow_cold and fast_hot. At tt the corner is 0.9208 MHz, the DC gain 0.99948 and the supply current 0.683 mA. hd3 at slow_cold gives a gain of 0.9907, and bias_loop_pm at fast_hot 76.5 deg. No run took ngspice's transient fallback. The core measures 338.2 x 314.6 um; DRC has no error, LVS matches and ``make rules`` finds no figure beyond its limit.

Circuit faults on the extracted core
------------------------------------

Once every row of ``signoff/nitcur.toml`` was judged on the extracted core, neither planted circuit fault was caught: ``signoff`` reported that no item of dc_gain_typ or loop_pm went from pass to fail. Both patches changed only the schematic, and the extracted core, drawn from the unpatched schematic, did not carry them. Each circuit fault now rebuilds the layout (``build = "make layout"``), which draws every device and connection from the patched schematic. The three-unit slip had been written as a copy of the output stage with the fourth o4 unit left out, which the layout's placement table cannot place; it is now a copy whose fourth o4 unit has its cascodes left on the rails, so the instance names stay and the drawn core carries three working units. On their extractions the faults give a DC gain of 0.750 at tt and a phase margin of 0.9 degrees at fast_hot.

Model stopband above 5 MHz
--------------------------

The first model held each COA as its gain K(s) with two poles, its input resistance and the admittances of o1 and o4, around the ladder, the source and the load. Its -3 dB corner lay within 0.2 % of the transistors' at every corner, but its stopband fell far below theirs: at tt it gave -31.6 dB at 10 MHz, -57.3 dB at 20 MHz and -102 dB at 50 MHz, where the extracted core gives -28.6, -34.1 and -49.4 dB. Neither the measured K(s) tables in place of the two-pole fit nor a coupling from the ladder top into COA B's output closed the gap.

The cause was found by shorting the ladder top to ground in a copy of the filter deck (tt, extracted core, outside CI): the output still reached -29.4 dB at 10 MHz and -33.4 dB at 20 MHz, so above 5 MHz the signal goes around the ladder, not through it. The block run that injects into COA A showed the path. Both COAs' common-gate inputs take their gate from the one vcg net, and above 5 MHz vcg follows COA A's input by about 15 %, so that COA B's open input follows it by 12 to 13 %. In the filter that voltage drives a current through R2 into COA B, and COA B passes it to the load four times over.

The model gained this coupling as a term of its own, taken from the same block run: the part of COA A's input voltage that stands in series with COA B's input, and a current into COA B's node a. The stopband at tt is now -30.1 dB at 10 MHz and -50.7 dB at 50 MHz in the model, against -28.6 and -49.4 dB on the extracted core, and the corner did not move by more than 0.06 %. A vcg of its own for each COA, or more decoupling on it, would lower the stopband floor; neither was built, because no row of the specification holds the stopband.

Model noise
-----------

The first model referred each COA's noise to its input as a current, measured with the input open, and gave 31.2 nA from 1 kHz to 2 MHz at tt against 34.0 nA from the .noise run of the whole filter (both .noise estimates, extracted core). The model fell short from 300 kHz up, by about 10 pA/rtHz at the output near 1 MHz. A current measured with the input open leaves out the noise voltage in series with the input, which drives a current only through a finite source impedance: the mixer's 10 kOhm for COA A, and R2 with the ladder for COA B. Both COAs' inputs carry about 43 nV/rtHz of it, mostly from vcg and the common-gate devices. The block runs now also take the noise at each open input pin, and the model puts it in series with each input: 33.3 nA against 34.0 nA at tt.

Amplitude model with its free outputs held
------------------------------------------

The first cut of the amplitude model (``make sweeps``) took each output stage's transfer from a DC sweep with the free outputs, o1 of COA A and o4 of COA B, held at vdd/2, and a linear RA. At tt on the extracted core it gave -73.9 dBc and a gain of 0.9939 at 200 uA p-p, against -68.3 dBc and 0.9933 from the hd3 bench, so it missed the transistors by 5.6 dB. The static curve of the transresistance stage in place of RA moved the figure by less than 0.2 dB, and the capacitance at node a, from AC runs at seven drive levels outside CI, changes by 0.05 % (COA A) and 0.25 % (COA B) over the swing, so neither is the cause.

The cause is o1 of COA A, which lies outside both loops and drives the ladder's top, which swings about 0.75 V at 200 uA p-p. Its output conductance rises with its current: a DC sweep outside CI with oa1 held 0.8 V above and below vdd/2 moved the o1 current by about 170 nA at 40 uA, against 3 nA at rest, and the product of current and swing makes a third harmonic. The block run now sweeps COA A at five levels of oa1 from -1.2 V to +1.2 V about vdd/2, and COA B at three levels of ob4 from -0.3 V to +0.3 V, and the model reads each free output from that surface at the swing of the ladder's top and of the load. With it the model gives -68.4 dBc and 0.9932 at tt. Most of the change comes from COA A alone (-68.8 dBc with only COA A's surface).

Sensitivity bench: an operating point from scratch each step
------------------------------------------------------------

The first cut of the mismatch-sensitivity bench ran one ``op`` a step. On the extracted core each took 2.5 s, because ngspice starts every ``op`` from zero and falls back to gmin stepping, so the 1102 points would have taken 46 minutes. Every point now starts from the nominal node voltages (a ``.nodeset`` of every node, taken from a first run; 0.2 s a point), and each step's rest and 20 uA points are one two-point DC sweep. The extracted core takes 2 min 16 s and the schematic 24 s on one core, and the sums did not move (1.8788 uA both ways on the schematic of the landed design).

Headroom at the signal peaks: the off half of each array
--------------------------------------------------------

The first rule of the peak headroom left out a MOS below a tenth of its current at rest. At fast_hot the off halves of the class-AB arrays keep 9 to 10.3 % of a higher idle current, so the diode cascodes of both o1 PMOS halves stayed in, at -124 mV (vds 18 mV), although they pass almost nothing to the output. Peak currents split cleanly (off halves at 3 to 40 % of their rest current, every other device at 90 % or more), so the rule now leaves out a device below half its rest current. With it the landed core gave 51.5, 52.3 and 46.4 mV at tt, slow_cold and fast_hot against 50 mV, limited by the on-side NMOS diode unit of an o1 array, whose drain the shared vbnc held at 0.29 V against a vdsat of 0.24 V.

Peak headroom bench: a stop that stays armed
--------------------------------------------

``stop when time > 40u`` holds at every later time step, so the first ``resume`` stopped again at once and the second listing was taken at rest. The deck now deletes each stop before arming the next.

Model bench on the schematic
----------------------------

``signoff sim signoff/nitcur.toml model --schematic`` stopped with "no column 'v(xcore.xcoa_a_xcoa_a)'": the bench renamed node a in the deck for the schematic, while the record reader asked for the extracted name. The block records now carry ``node_a`` in either view. At tt the model's corner lies +0.08 % from the transistors' on the schematic and -0.14 % on the extracted core.

Power-up with a late reference
------------------------------

With the supply settled and no reference, node a of both COAs and the ladder sit near 0 V. When the reference arrives, vbn rises first, then vbp and vbpc switch on the output stages' followers and drivers, and vcg follows about 0.7 us later, because the bias amplifier's 10 uA has to charge its 2 pF. The input sinks pull the inputs to 0.12 V while the common-gate devices are still off, COA B's output stage sees node a at 0.1 V, its PMOS driver turns fully on and its o4 NMOS half sinks -366 uA from the output; then COA B's loop charges the ladder from 0 V to vcm through R2, and that charge appears four times at the output. The glitch bench (reference 200 us after a 100 us supply ramp, rising in 1 us) gave on the landed extracted core:

.. list-table::
   :header-rows: 1

   * - Design
     - tt
     - slow_cold
     - fast_hot
   * - Landed, extracted core
     - -404 / +301 uA
     - -308 / +213 uA
     - -417 / +360 uA
   * - Landed, schematic
     - -405 / +273 uA
     - not run
     - not run
   * - Landed, schematic, reference rising in 20 us
     - not run
     - not run
     - -134 / +149 uA
   * - 5 MOhm rhigh from vdd to iref, schematic
     - -4.2 / +4.8 uA
     - -4.1 / +6.3 uA
     - -3.9 / +4.5 uA
   * - The same, reference rising in 20 us
     - not run
     - not run
     - -2.4 / +4.5 uA

The fix is a trickle resistor of about 5 MOhm (rhigh, 0.5 uA at tt) from vdd into iref, which keeps the whole core biased at about 5 % while the reference is missing. Ideal resistors of 2.5 and 10 MOhm in its place gave 3.9 and 5.5 uA at tt. On the landed schematic it moved the supply current at tt from 0.684 to 0.711 mA, loop_pm at fast_hot from 60.65 to 60.58 deg, hd3 at slow_cold from -56.3 to -57.3 dBc and the peak headroom at fast_hot from 47.0 to 60.8 mV.

Input paths: mirror degeneration in the vdd well
------------------------------------------------

With a 0.15 V source drop and the transresistance stage's PMOS mirrors in the vdd well, body effect raised their thresholds by 60 to 77 mV at slow_cold, and the input gate devices' vds - vdsat fell from 317 to 74 mV (COA A's inn_gate, ``signoff sim signoff/nitcur.toml headroom --schematic``). Each mirror and its cascode now sit in a well tied to the mirror's source, and the cascode-bias branch's diode likewise. That gave 151 mV at a 0.15 V drop, and 133 mV at the final 0.25 V drop with mirrors of 16 squares a unit.

Input paths: the cascode-bias branch's sink cascode on vcg
----------------------------------------------------------

The local branch that lowers the PMOS cascode gates by the mirrors' drop first gated its sink cascode from vcg. vcg sits above vbpc_low, so that cascode was in triode, and headroom read -92.7 mV at tt and -250.3 mV at slow_cold (schematic). It is now gated from vbnc, as a copy of the reference cascode.

Input paths: the branch drop against the mirror drop
----------------------------------------------------

With equal resistors in the mirrors and in the branch that shifts their cascode gates, the PMOS mirrors kept only 104.2 mV at slow_cold and 106.8 mV at fast_hot (schematic; 115.3 and 129.1 mV on the landed design). The branch sink runs with 0.31 V on its drain and carries 10.01 uA against 10.25 uA in the bias block's vbpc sink, and the mirrors' current comes from the long input sinks, 1.17 to 1.23 times the reference over the corners. The branch resistor now drops 16 mV more than the mirrors', and the mirrors keep 167 mV or more.

Input paths: loop B with degenerated signal mirrors
---------------------------------------------------

Without bypass capacitors, loop B kept 53.3 deg at fast_hot on the schematic, against 60.65 deg before the change. With 0.2 V and 0.4 V drops, bypass capacitors of 0.5, 1, 2 and 4 pF across each of COA B's inn-path resistors gave 58.0, 59.6, 60.1 and 60.1 deg; with the final 0.25 V and 0.6 V drops, 1, 1.5 and 2 pF gave 59.97, 60.21 and 60.23 deg, and 1.5 pF was kept. The same design without any degeneration gave 59.8 deg, so the loss that the capacitors cannot recover comes from COA B's half input current: its input resistance against R2 and C2 makes the loop lag 7.7 deg more at 1 MHz, and the crossover fell from 8.6 to 6.7 MHz. Raising COA B's CA from 1.44 to 1.6 pF gave 61.3 deg but was not kept at this stage, because it lowers the loop gain at 100 kHz that holds hd3.

Input paths: the vcg loop with a larger amplifier load
------------------------------------------------------

A 40u/8u mirror load in the bias amplifier cut bias_loop_pm at fast_hot from 76.9 to 58.1 deg through its mirror-node pole. The load is back at 20u/4u (69.4 deg) while the pair stays at 40u/8u for matching.

Input paths: sink area in COA B, and idle mirrors
-------------------------------------------------

Sinks of 48u/24u in COA B, eight times the area of its unit, gave 0.036 uA each in the linear sum against 0.072 uA at 24u/12u, but made the core's third column 161 um wide, so 24u/12u was kept (0.342 instead of 0.331 uA for the input paths and bias). After degeneration the idle mirrors contribute about 0.03 uA a device (COA A's inn PMOS mirror 0.031, COA B's inp PMOS mirror 0.026, COA A's NMOS return 0.029 uA), so lengthening them would add about 3,000 um2 for under 0.01 uA, and they keep their length.

Input paths: the replica's drop
-------------------------------

Without a source resistor of its own, the bias block's replica does not see the mirrors' drop, and COA A's input sat 3.00 mV below vcm at tt and 4.33 mV at slow_cold (offset bench, ``--samples 0``, schematic), 0.3 uA and 0.43 uA of output offset through the source's 10 kOhm. The replica now runs two units of COA A's inp diode on a 10.3 kOhm source resistor in a well of its own, and the input error is -0.48 mV at tt and -0.97 mV at slow_cold.

Drawn core: tie distance in the longer rows
-------------------------------------------

With the larger input sinks and mirrors, DRC's LU.a failed in eight places on COA A's PMOS mirror rows and then in three on its cascode row, and ``make rules`` gave 29.62 um for LU.b. Ties now stand inside each well group and between pieces in the sink rows and the bias amplifier's pair, and LU.b is 15.80 um.

Output stage with flipped-follower inputs
-----------------------------------------

This section keeps the attempts that gave every output array a flipped-voltage-follower diode side, a floating pull between each array's two gate buses, cascode biases of its own and units at a lower gm/I. Figures are from the schematic. The arrays' offset is the offset bench at tt with the input paths' and the bias block's own mismatch switched off (mm_ok=0 on their MOS), 30 samples at ``--seed`` 1, 2 and 3, pooled by variance. The linear sum is a scratch run outside CI that steps the threshold (1 mV) and the mobility (1 %) of every MOS of the output stages from an operating point and weights each step by the kit's sigma; it leaves out the width and length draws. Phase margin is the loop bench at fast_hot, hd3 and hd2 the hd3 bench, supply current the supply bench at tt. The landed design gives 1.35 uA for the arrays over 90 samples and a DC gain sigma of 1.27 % for the whole filter.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Arrays' offset
     - pm, fast_hot
     - hd3, slow_cold and fast_hot
     - hd2, tt, slow_cold and fast_hot
     - Result
   * - Pull of 3.8 uA at rest, units of W/L 2 (NMOS) and 5 (PMOS), COA A's o1 at the landed W/L with 2.5 times the area, CA 8.6 and 1.8 pF
     - 0.98 uA (linear sum); the whole filter 1.72 uA over 90 samples, DC gain sigma 0.56 %
     - 60.3 deg
     - -52.0 and -59.6 dBc
     - -51.8, -51.5 and -57.2 dBc
     - every row held; the offset hardly moved, because the pull raised the units' idle current from 7.9 to about 12 uA; 0.802 mA
   * - Pull of 1.8 uA, NMOS units of W/L 1.5 and PMOS units of 3.5, COA A's o1 at W/L 6
     - 0.75 uA (linear sum)
     - 56.0 deg
     - -50.5 dBc and not run
     - not run, -54.0 dBc, not run
     - failed: the lower gm of the in-loop diodes moved their pole toward the crossovers
   * - As above with A o4, B o1 and B o4 back at W/L 2 and 5, CA 9.2 and 1.95 pF
     - 0.84 uA (linear sum)
     - 60.7 deg
     - -50.5 and -52.9 dBc
     - -56.4, -60.7 and -49.4 dBc
     - failed hd2 at fast_hot: the PMOS cascode diodes had been lengthened to 6.5 um for the W/L 3.5 units, and their lower gm let the output swing move the cascode gates
   * - As above with a pull of 2.7 uA
     - not run
     - 60.8 deg
     - -51.0 and -52.3 dBc
     - -56.8, -62.9 and -48.8 dBc
     - failed hd2 at fast_hot, for the same cause
   * - Kept: as above with the PMOS cascode diodes at 5.5 um and the PMOS follower cascodes at 5 um
     - 0.915 uA over 90 samples (0.896, 0.755, 1.068); the whole filter 1.615 uA, DC gain sigma 0.554 %
     - 60.8 deg
     - -51.0 and -54.6 dBc
     - -55.0, -54.1 and -57.4 dBc
     - every row held; the offset missed the 0.6 uA that the plan gives the arrays; 0.791 mA

The units carry the arrays' offset: with the mismatch of every other output-stage device switched off as well, the units alone give 0.887 uA over the same 90 samples, and every other device of the stage 0.027 uA. The pull cancels at the output, as it should. What stands between the kept design and 0.6 uA is the units' idle current (the drivers' 8 uA and the pull's 2.7 uA) at the lowest gm/I that the follower node's window allows. A lower pull cost hd3 at slow_cold (-52.0 dBc at 3.8 uA against -50.5 dBc at 1.8 uA), and a lower gm/I of the in-loop arrays cost loop margin.

The follower node first stood on a MOS level: a diode-connected unit under the follower cascode's replica. The window of that node lies between the units' vdsat at the 25 uA peak and their vgs at the pull current less the cascode's vdsat, and it moves little over corners, while a diode moves with the threshold: the NMOS diodes fell 26 mV into triode at the fast_hot peak with 300 mV to spare at slow_cold. A unit-sized device with its gate at the stack's top tracked the window, but it works in triode, and the headroom bench, which counts every conducting MOS, read -73.5 mV at fast_hot. An rppd level of 0.5 um width tracks the window: its drop moves by the resistor corner (+10 % at wcs, -10 % at bcs), which pairs with the slow and fast MOS corners. The least margin of a diode unit or follower cascode at either peak is now 58 mV or more at tt, slow_cold and fast_hot. The pairing does not hold at a crossing of a fast MOS corner with wcs resistors, which was not run.

The headroom bench gave 99.1 mV at slow_cold on the sink under the PMOS pull replica, whose stack of two PMOS vsg left it 0.30 V at 3.0 V. The PMOS pull device and its replica now have twice the W/L.

The follower loop bench first stopped on every loop with "|T| is below 1 at the lowest frequency": inside the closed filter the outer loops take a follower loop's error at low frequency, and the NMOS pull's source sits on the NMOS bus, so |T| was 0.72 at 1 kHz for COA A's o4 NMOS side and above 1 only from about 2 MHz to 50 MHz. The bench now measures each loop by band_margin, the least margin over every passage of |T| through 1. The least, on COA B's o1 PMOS side at the -100 uA peak where that side carries 30 uA, was 54.6 deg at tt with follower cascodes of 8 um; at 5 um it is 55.5, 55.8 and 56.5 deg at tt, slow_cold and fast_hot.

The first offset draws of this section switched the input paths' mismatch off with mm_ok=0 appended at the end of each line, which put it behind the inline comment of every device that has one; those devices kept their mismatch, and the arrays read 1.26 uA instead of 0.915 uA. The parameter now goes before the comment.
