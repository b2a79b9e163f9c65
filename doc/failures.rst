Design failures
===============

These notes keep each failure met while building the first cut of Nitcur, with its cause and its fix. Figures are from the schematic, from ``signoff sim`` runs of the benches in ``signoff/nitcur.toml`` at the corner named, unless a note says otherwise.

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

The operating point at slow_cold still comes only from the transient fallback, which ``signoff`` notes on each such run, so it stays an open item.

Reference current during power-up
---------------------------------

With the supply ramped from 0 V, the ideal 10 uA reference drove iref to 15 V, because nothing in an unpowered core can sink it. The bench reference now gives its 10 uA only while iref is more than 0.3 V below its own supply, as a transistor source would.

Measurement tolerances
----------------------

The unit tests of the measurements failed in three places while they were written, each on a known answer.

- Tian's loop gain from ngspice output at a loop gain near 1e-6 differed by more than 1e-5 in absolute terms, because ngspice prints nine digits. The test compares such points with an absolute tolerance of 1e-5.
- The corner drift interpolated between 20 points a decade was off by more than the drift it measured, so the drift bench sweeps 100 points a decade.
- The return difference D of Tian's method loses digits by cancellation when the loop gain is near 1e-8, so the test holds it to a relative 1e-6.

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

With the extracted core in place of the schematic blocks (a local copy of ``signoff/nitcur.toml`` whose library listed nitcur_core with its layout, not committed), the loop bench at slow_cold stopped with "Transient op failed, timestep too small" at the operating point of its second AC run, after gmin and source stepping had failed; its first AC run had reached the operating point by the transient fallback. The extraction of the first placement gave 68.4 degrees there, and the schematic without wire loads gives 72.2 degrees through the same fallback. The cause is the operating point at slow_cold, which rests on ngspice's transient fallback (open item operating_point), not a wiring fault: LVS matches, and the same extraction gives every other figure tried. It is not fixed here.
