Design review
=============

These tables keep the faults found in the plan of Nitcur and in each later change of it, each with its failing case, its severity, the fix taken, and the test or run that now covers it. The first table holds the review of the plan before design work, worked by hand through the specification and the plan, and a second reading of the plan added its last row. The second holds the review of the first cut, from measurements of the committed circuit. The third holds the review of the changed output stage that the second stage of work proposed, worked by hand and by small runs made for the review before that change was built.

Unless a row says otherwise, a figure in the last column is from the extracted core, from ``signoff run signoff/nitcur.toml`` or ``signoff run signoff/nitcur_core.toml`` on the committed design, with the corner named. The schematic figures beside some of them come from ``signoff sim ... --schematic`` on the same commit.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
   * - 1
     - With one CA for both COAs, loop A closes through o4 with four times the loop gain of loop B and crosses at 35 to 68 MHz, where the pole of the mixer's 2 pF against the COA input resistance costs phase. Its margin falls to 31 to 49 degrees.
     - serious
     - COA A has its own CA, five times that of COA B, and a large input bias (60 uA an input) for a low input resistance.
     - Loop bench, pm_a_deg: 66.5 deg at tt, 70.2 deg at slow_cold, 62.7 deg at fast_hot, with loop A crossing at 7.8, 6.3 and 9.1 MHz (extracted). At the crossings loop A keeps 63.4 deg or more (``make crossings``, doc/crossings.rst). COA A's input conductance, from the model bench's block run, is 1.26, 1.36 and 1.17 mS at tt, slow_cold and fast_hot (row input_conductance of the project's own, extracted core).
   * - 2
     - A loop bench that rebuilds the filter around the core would judge a copy, so a wire load or a swapped pair in the shipped top cell would not move the margin.
     - serious
     - The filter is nitcur_openloop with both feedback pairs brought out as ports, and nitcur_lpf only joins them. The loop bench probes the same cell.
     - Loop bench on nitcur_openloop, pm_deg 61.7, 66.0 and 57.0 deg at tt, slow_cold and fast_hot (extracted). The planted fault that gives COA A the CA of COA B rebuilds the layout and fails loop_pm (0.9 deg at fast_hot on its extraction).
   * - 3
     - The offset budget left out terms. The output offset is i_osA + e4A + 4 e1A + 4 i_osB + 4 f1B + f4B + Vos_A/10k, where the loop fixes the total of the output it closes through but not the balance of its halves.
     - serious
     - All seven terms are budgeted together, with a low input bias in COA B and low quiescent current in the output halves.
     - Offset bench, 30 samples at tt: 2.14 uA sigma on the extracted core, 1.64 uA on the schematic with the same seed, not met (open item). A run of mismatch in one device group at a time (outside CI, 16 samples a group, schematic) gave A o4 0.88, COA B's inn path 0.90, B o1 0.72, B o4 0.63, A inp path 0.49 and A o1 0.46 uA (Design failures, Output stage for linearity and matching).
   * - 4
     - Matching, loop bandwidth and unity gain pull against each other in the 1:4 arrays. Units large enough for the offset load each mirror gate with a pole inside the loops, and small units spread the 1:4 ratio.
     - serious
     - Unit area, quiescent current and overdrive of each array are chosen together, and the offset bench prints the DC gain of each sample.
     - Offset bench: dc_gain sigma 1.21 % pooled over four draws of 30 on the extracted core, against 2.8 % on the first cut and 1 % aimed (open item gain_spread). The model bench gives each COA's second pole, which stands for the excess phase of the mirror gates and the output stage at its loop's crossover: COA A 27.4, 26.9 and 26.9 MHz, 3.0 to 4.3 times loop A's crossover, and COA B 17.5, 18.2 and 16.0 MHz at tt, slow_cold and fast_hot, only 1.9 to 3.0 times loop B's, short of the three times that the plan aimed at; loop B keeps 57.0 deg at fast_hot.
   * - 5
     - A flat output noise of 15 pA/rtHz integrates to 21.2 nA from 1 kHz to 2 MHz, over the 20 nA stretch.
     - minor
     - The flat density is budgeted at 13.9 pA/rtHz or less.
     - Model bench, noise_na (a .noise estimate): 33.3, 28.7 and 37.0 nA at tt, slow_cold and fast_hot, against 34.0, 29.4 and 37.6 nA from the .noise run of the whole filter in the same command (extracted core). The stretch row noise_stretch is missed. The model puts COA B's input noise current first, then COA A's, then both input noise voltages, and the passives at about 4 nA.
   * - 6
     - At wcs resistance and -40 C the ladder top swings by 0.81 V, and by 0.83 V at ss, 3.0 V and 85 C, close to the linear range of o1 of COA A at 3.0 V.
     - minor
     - o1 of COA A must be linear over vcm +/- 1.0 V at 3.0 V, and the crossing, 240 uA and overload runs check it.
     - hd3 bench: -56.2 dBc and gain 0.9907 at slow_cold at 200 uA p-p (extracted). At 240 uA p-p and after a 300 uA p-p burst, the crossing runs give the figures in doc/crossings.rst.
   * - 7
     - Two figures of the plan were loose: the single-COA swing counts the 1 kOhm load in series with R1 and R2, and 60 dB of COA gain gives a DC gain error of about 0.13 %, not below 0.1 %.
     - minor
     - Both are stated in full in the plan.
     - ac bench at tt: dc_gain 0.99948, an error of 0.05 % (extracted).
   * - 8
     - Every row is judged on the schematic core. Once the core is drawn, the extracted capacitance at the mirror gates can cost several degrees of margin, while loop_pm still reads the schematic and the single row on the drawn core passes.
     - serious
     - Every transistor bench of ``nitcur.toml`` instances the nitcur_core netlist extracted from the drawn layout in the same CI run, and fails when it is missing. Only the filter passives, source and load stay schematic.
     - Every row of ``nitcur.toml`` is judged on the extraction. It costs loop B 3.2 deg at tt and 3.7 deg at fast_hot against the schematic (61.7 and 57.0 deg against 64.9 and 60.7 deg). A run with the GDS removed fails every row with "there is no file build/layout/nitcur_core.gds".

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
   * - 9
     - The first cut's 1.77 uA offset sigma was a low draw: 120 samples gave 2.01 uA. Six device groups carried 97 % of the variance, led by COA B's inn path and the o1 and o4 mirrors of both COAs, and the kit's 3 nm width and length draw added about 0.68 uA.
     - serious
     - The output units idle at 7.9 uA instead of 4.35 uA, CA rose to 7.2 pF and 1.44 pF, A o4 took twice the first cut's area and the other three arrays four times. Eight attempts are recorded in Design failures, Output stage for linearity and matching. The buffered gate drive was not built, for the findings in the third table.
     - Offset bench at tt on the extracted core: 2.14 uA for signoff's own draw of 30 samples, 1.98 uA pooled over four draws of 30 (signoff's and --seed 1 to 3). On the schematic: 1.64 uA for the same seed, 1.67 uA over the same four draws. Not met (open item offset_sigma).
   * - 10
     - The DC gain of the samples spread by 2.8 to 3.6 % sigma, so a 3-sigma part missed gain_corners' +/-5 %.
     - serious
     - As row 9: larger units in all four arrays.
     - Offset bench, dc_gain per sample: 1.21 % pooled over the four draws on the extracted core and 1.26 % on the schematic, against 1 % aimed (open item gain_spread).
   * - 11
     - .noise at tt gave 32.9 nA rms from 1 kHz to 2 MHz, against the 20 nA stretch row, led by COA B's transresistance mirrors and sinks.
     - minor
     - None in this stage.
     - Model bench, as row 5: 33.3 nA at tt on the extracted core, flicker-led below about 80 kHz and then flat near 20 pA/rtHz at the output, led by COA B's input noise current.
   * - 12
     - hd3 at slow_cold kept only 2.7 dB of margin (-47.7 dBc), because each loop leaves about 3 (Va3/Va1) / abs(T(100 kHz)) of node a's predistortion and each output unit swings from about 25 uA to nearly nothing.
     - serious
     - The output units' idle current went from 4.35 uA to 7.9 uA, with CA raised in proportion so that the crossovers stay put.
     - hd3 bench: -56.2 dBc at slow_cold, -68.3 dBc at tt and -74.4 dBc at fast_hot (extracted; the schematic gives -56.3 dBc at slow_cold). Supply bench at tt: 0.683 mA.
   * - 13
     - At fast_hot the mirror bottoms kept only 30 to 56 mV of vds - vdsat, because the cascode biases held the drains a fixed 0.35 V from the rails.
     - serious
     - The transresistance stage's NMOS cascodes run at the output stage's current density, and vbnc and vbpc are each made by one long diode-connected MOS at 10 uA instead of a replica on an rppd resistor, so that the mirror drains follow the MOS corner. With the resistors, ff devices with wcs passives left 35.3 mV.
     - Headroom bench, a row of the project's own at 100 mV: 113.5 mV at tt, 110.9 mV at slow_cold and 114.2 mV at fast_hot (extracted), and 101.5 mV or more at the crossings (doc/crossings.rst). It is taken at rest; no run takes it at the signal peak.
   * - 14
     - At 3.0 V with ss or cold devices, gmin and source stepping failed and every bench rested on ngspice's transient fallback.
     - serious
     - The bias block held a circle: vbnc was made from vbp and vbpc, whose sink cascodes were gated by vbnc. Those two cascodes now take their gate from vcm.
     - Every bench of ``signoff run signoff/nitcur.toml`` at every corner converges without the transient fallback: no run log of that run notes one.
   * - 15
     - Start-up with a real reference was never shown: the supply bench ramped vdd while the reference sat on a fixed 3.3 V, and a 1 ms ramp at tt once stopped with "timestep too small".
     - serious
     - Every bench that ramps the supply ramps the reference source and the load's level with it.
     - core_startup in ``signoff/nitcur_core.toml``, the drawn core alone powered up from 0 V: DC gain of the step 0.99929 at tt, 0.99932 at slow_cold and 0.99919 at fast_hot (extracted). The "timestep too small" stop was not seen again, and no fix for it is claimed.
   * - 16
     - The bias block's own loops (the vcg replica amplifier and the reference diode loop) had no stability run.
     - minor
     - Tian's probe in both loops, on the schematic and on the flat extracted core.
     - bias_loops bench, a row of the project's own at 55 deg: the vcg loop keeps 77.9, 79.2 and 76.5 deg at tt, slow_cold and fast_hot, and the reference loop about 90.5 deg at each (extracted).
   * - 17
     - Three crafted inputs gave plausible figures: a sign-inverted loop read 231.9 deg of margin, a loop crossing unity three times read its first crossing, and an hd3 record read with the wrong frequency gave -234.8 dBc.
     - serious
     - The phase margin refuses a loop gain that is negative at its lowest frequency and takes the worst of all unity crossings; HD3 finds the record's fundamental and refuses a stated frequency 1 % away from it; the corner finder refuses a response that rises above its -3 dB level again.
     - Unit tests test_margin_refuses_a_sign_inverted_loop, test_margin_is_the_worst_of_all_crossings, test_harmonics_refuse_a_frequency_the_record_does_not_hold and test_corner_refuses_a_response_that_comes_back, each of which failed on the earlier code.
   * - 18
     - Nothing was drawn, so no row had seen the core's layout.
     - serious
     - layout/core.py draws the core with the kit's cells; see row 8.
     - ``signoff run signoff/nitcur_core.toml``: DRC without error, LVS matched (141 devices), 106,419 um2. The planted layout fault (resistor pieces joined at the wrong ends) fails LVS.

Review of the changed output stage
----------------------------------

The change under review buffered the gate buses of the loop-internal arrays (COA A's o4, COA B's o1) with two complementary source followers, gave those arrays nine times the area, doubled the output stage's follower bias and CA, and lengthened COA B's inn path. Figures in the failing cases are hand calculations and small runs of one buffered array, made for the review.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
   * - 19
     - With the buffer driving only the four units and the diode unit keeping its own gate, the chain's shift error of +0.09 to +0.45 V over corners and signal sits between the diode and the units, a factor of about 2 in current.
     - serious
     - The buffered gate drive was not built.
     - No run: the committed stage keeps the first cut's diode-connected arrays.
   * - 20
     - With the buffer closing the diode loop, that loop has -31 to +14 deg of margin without compensation and oscillates at 0.13 to 0.50 V p-p at the gate bus.
     - serious
     - Not built, as row 19.
     - No run.
   * - 21
     - Once compensated, the buffered diode lags 43 to 101 deg at 10 MHz against 15 deg for a plain diode, more than loops A and B can lose at fast_hot.
     - serious
     - Not built, as row 19. Area on the loop-internal arrays stays within what the plain diode node allows (A o4 twice, B o1 four times the first cut's area).
     - Loop bench at fast_hot: 57.0 deg (extracted), 60.7 deg (schematic).
   * - 22
     - The buffer's shift sets the driver-drain level and drives the diode unit's cascode into triode, by up to 0.41 V on the off side when hot.
     - serious
     - Not built, as row 19.
     - Headroom bench of the committed design, row 13.
   * - 23
     - Doubling the follower bias doubles each unit's idle current and its mismatch current: 1.09 uA of offset in the review's budget against 0.79 uA with the idle current held.
     - serious
     - The idle current went up by 1.8 times, not 2, as the trade between hd3 and offset allowed.
     - Offset bench at tt, schematic: the doubled follower bias gave 2.89 uA over 60 samples; the kept design gives 1.67 uA over 120 samples (Design failures, Output stage for linearity and matching).
   * - 24
     - COA B's inn path needs nine times its area for the budget, which puts its mirror pole near 30 MHz, under three times loop B's crossover.
     - minor
     - COA B's inn path keeps the first cut's short mirrors.
     - Loop bench at fast_hot, schematic: inn mirrors of 1.5 um and 3 um left loop B 53.6 and 50.5 deg, so they were not kept.
   * - 25
     - COA A's o1 PMOS stack is about 55 mV short at the 100 uA peak at ss, 3.0 V, 85 C with the ladder top at vcm + 0.83 V.
     - minor
     - None: the o1 cascodes stay 32u/1u.
     - Crossing runs at ss, 3.0 V, 85 C, wcs passives: hd3 -56.3 dBc at 240 uA p-p and -69.1 dBc at 200 uA p-p (doc/crossings.rst). The headroom at the signal peak has not been run.
   * - 26
     - Gain sigma lands at about 1 % with no margin, and no item of the change acts on it.
     - minor
     - Area on all four arrays, as row 9.
     - Offset bench, dc_gain per sample: as row 10; not met.

Review of the matching change
-----------------------------

The change under review degenerates the transresistance stages' mirrors with rppd source resistors and MIM bypass capacitors, and gives every output array a flipped-voltage-follower (FVF) diode side with a pull between its two gate buses, cascode biases from replicas of its unit, and units at a lower gm/I. The findings below came before the build, and their fixes were built in the output stage of the offset attempt "Offset attempt: flipped-follower output stage", which is not part of the landed design; the last column says what covers each on the landed design. The review was worked by hand and by small schematic runs made for the review with the kit's corner libraries, at tt, slow_cold, fast_hot and the crossings ff 3.0 V -40 C, ss 3.0 V 85 C and ff 3.0 V 85 C, on a bench of one 1:4 output (a diode side and four units a rail, each driver drawn as a MOS cascode on an ideal sink of 8 uA at rest and 25.03 and 0.03 uA at the peaks, the cascode gates from ideal sources). A saturation window is the range of a cascode gate voltage over which every device named keeps 100 mV of vds - vdsat at rest and 50 mV at both peaks. The review found sound: start-up of the FVF from either rail (settled within 1 uA in 0.06 to 0.47 us), the NMOS side's FVF loop (76.4 deg or more), the drivers' linear range at the 25 uA peak, the cancellation of the pull at the output, and the bypass capacitors' pole-zero pairs (2 deg or less at either crossover, by hand).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 24 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and figure
   * - 27
     - With each FVF diode cascode on the same gate as the unit cascodes, no gate voltage serves both: on the side that turns off at a peak the FVF cascode leaves saturation, and on the side at 25 uA the units need a higher gate. The NMOS window was empty by 70 to 375 mV over the six corners, and the PMOS window empty by 140 to 190 mV at the hot corners.
     - serious
     - The FVF cascodes and the unit cascodes of each array have gate nets of their own, each made from a replica at its own current density; the follower node stands on an rppd level of 0.5 um width, whose drop pairs with the MOS corner (Design failures, Output stage with flipped-follower inputs).
     - Not landed. The attempt's schematic kept 58 mV or more on every diode unit and follower cascode at either peak at tt, slow_cold and fast_hot. On the landed design the headroom bench holds rows headroom and peak_headroom (open item).
   * - 28
     - NMOS units at gm/I 4.8 /V (6u/6u) left the FVF diode side no window even on a gate of its own (-5 to -155 mV), with a peak vdsat of 0.53 to 0.57 V against the plan's 0.55 V.
     - serious
     - NMOS units of W/L 2 and PMOS units of W/L 5 in A o4, B o1 and B o4; COA A's o1 at W/L 6 with 2.6 times the landed area.
     - Not landed; as row 27 (Design failures, Output stage with flipped-follower inputs).
   * - 29
     - The PMOS FVF loop kept 56.2 deg at rest and 45.1 deg at the +100 uA peak at slow_cold, its second pole being the diode drain node set by the FVF cascode's gm at the pull current.
     - serious
     - Narrower PMOS follower cascodes (5 um) and a pull of 2.7 uA.
     - Not landed. The attempt carries the follower_loops bench (Tian's probe in every follower loop at rest and at both peaks); its margins were not run to a row.
   * - 30
     - An rhigh pull spans 0.61 to 2.59 uA over the corners, adds to every unit's idle current, and is the only element that conducts before the reference arrives.
     - minor
     - Each pull is a floating pair of MOS current sources between the two gate buses, fed from replicas on vbn and vbp, so it follows the bias and still cancels at the output. A trickle of about 0.5 uA (rhigh, 5 MOhm) from vdd into iref keeps the core biased while the reference is missing.
     - glitch bench (no row yet): 404, 308 and 417 uA on the landed core at tt, slow_cold and fast_hot; the trickle gave 4.2 to 6.3 uA on a scratch schematic (Design failures, Power-up with a late reference). Open item late_reference.
   * - 31
     - The planned 50 mV row at the signal peaks did not say which devices count; the landed core's off-side diode cascodes read -61 to -139 mV at 0.03 uA.
     - minor
     - The peak headroom leaves out a device below half its current at rest, which is the off half of each class-AB array (off halves carry 3 to 40 % of rest, every other device 90 % or more), and prints how many it left out.
     - Unit tests of the headroom measurement; row peak_headroom.
   * - 32
     - The offset budget closes only on paper: 0.38 and 0.60 to 0.65 uA give 0.71 to 0.75 uA, but the earlier trial put the arrays near 0.79 uA, and the fixes of rows 27 to 29 raise the units' idle current and gm.
     - serious
     - None found within the bounds: the arrays give 0.915 uA over 90 samples on the schematic with the stage of "Offset attempt: flipped-follower output stage". The offset row stays open.
     - Offset bench, offset_sigma (open item); the sensitivity bench's linear sum (no row yet, open item offset_linear).
