Nitcur datasheet
================

Nitcur is a current-mode second-order low-pass filter for a receiver baseband on IHP SG13G2, built from sg13_hv MOS at 3.3 V. It takes up to 200 uA peak-to-peak from a passive mixer into a virtual ground and passes the filtered current to the next stage with unity DC gain and a -3 dB corner of 0.907 MHz. The corner is set by kit resistors and MIM capacitors and by loop gain, so it drifts only with the passives. There is no trim.

Two current operational amplifiers (COAs) of one topology close the Kilinc-Cam ladder. COA A holds the input at a virtual ground through its o4 output and passes a quarter of the input current from its o1 output into the ladder. COA B follows the end of the ladder through its o1 output and restores the scale into the load from its o4 output. The DC gain is the ratio of COA B's 1:4 arrays over COA A's, so an error common to both cancels. The transfer is

.. math::

   \frac{I_{out}}{I_{in}} = \frac{G_1 G_2}{C_1 C_2 s^2 + (G_1 C_1 + G_2 C_1 + G_1 C_2) s + G_1 G_2}

with R1 = 20 kOhm, R2 = 10 kOhm (rppd) and C1 = C2 = 5 pF (cap_cmim), which gives f0 = 2.25 MHz and Q = 0.354.

Block diagram
-------------

The drawn core, nitcur_core, holds the bias block and both COAs with their compensation capacitors. The ladder stays outside it, in nitcur_openloop, and nitcur_lpf closes both loops.

::

                   +------------ o4 -----------+
                   |                           |
   mixer --------> in --[ COA A ]-- o1 --> top --R1 20k--> middle --R2 10k--> inb --[ COA B ]-- o4 --> out
   (10 kOhm || 2 pF                        |                 |                |                |
    to vcm)                             C1 5 pF           C2 5 pF             +------ o1 ------+
                                                                                   (1 kOhm to vdd/2)
            iref --> [ bias ] --> vcm, vcg, vbn, vbnc, vbp, vbpc to both COAs

Each COA is a transresistance stage (NMOS common-gate current inputs held at vcm, cascode mirrors into one high-impedance node a with the compensation capacitor CA) followed by an Arbel-Goldminz class-AB transconductance stage with the two balanced outputs o1 and o4, in the ratio 1 to 4 and of opposite sign.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port of nitcur_lpf
     - Direction
     - Use
   * - vdd
     - supply
     - 3.0 to 3.6 V
   * - vss
     - supply
     - ground
   * - iref
     - input
     - 10 uA reference current into the bias block
   * - vcm
     - output
     - the input's DC level, near vdd/2, for the mixer's common-mode return through a buffer
   * - in
     - input
     - signal current from the mixer, held at vcm
   * - out
     - output
     - filtered current into the next stage, which must hold it near vdd/2

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply
     - 3.0 to 3.6 V
   * - Temperature
     - -40 to 85 C
   * - Reference current into iref
     - 10 uA, sourced from vdd
   * - Input signal
     - up to 200 uA peak-to-peak
   * - Source (mixer)
     - 10 kOhm in parallel with 2 pF, returned to vcm
   * - Load (next stage)
     - 1 kOhm to vdd/2

Biasing and use
---------------

You feed iref with 10 uA from a current source on vdd that ramps with the supply. The iref node rests at 0.74 to 0.91 V over the three corners (start-up bench, extracted core, ``signoff sim signoff/nitcur_core.toml startup --corner tt,slow_cold,fast_hot``), so a source from vdd has at least 2 V across it at every corner. The bias block derives every gate bias of both COAs from it, and sets vcm, the level at which COA A holds its input.

Return the mixer's common mode to vcm through a buffer, not to a level of its own, because any difference drives a DC current through the mixer's source resistance into the filter and appears at the output as offset. vcm is a bias level and is not meant to carry current, so the benches hold the mixer side at vcm with a buffer.

Connect the mixer's output current to in and the next stage's input to out. The output current is the input current filtered, with the same sign at DC. The next stage must present a low impedance near vdd/2, because the o4 output of COA B has a finite output resistance (listed below) and loses gain into a high-impedance load.

The filter starts from a supply ramp from 0 V with the reference ramping alongside. It needs no enable or start-up pulse. On a 1 ms ramp its output has come within 0.5 uA of its rest by the time the supply passes 2.1 to 2.4 V over the three corners (start-up bench, extracted core, listed below), below the 3.0 V minimum, so it is ready as soon as the supply is. No faster ramp was run.

The model
---------

The Python model (``nitcur/model.py``) explains the figures of the table from a few named terms, and you can use it to see what moves them. It solves the closed filter's five nodes (in, top, middle, inb, out) at each frequency, with each COA as these terms:

.. list-table::
   :header-rows: 1

   * - Term
     - Meaning
   * - K(s) = K0 / ((1 + s/2 pi fp)(1 + s/2 pi f2))
     - open-loop current gain of one unit output (o1); o4 gives -4 K(s)
   * - K0 = RA gm
     - RA is the resistance of node a, gm the mean gm of the output stage's two input devices
   * - fp = 1 / (2 pi RA CA)
     - dominant pole, set by the compensation capacitor CA
   * - f2
     - second pole, the excess phase of K at the loop's crossover from the mirrors and the output stage
   * - ratio
     - o4 over o1, the 1:4 ratio of the arrays
   * - r_in
     - input resistance of the common-gate input
   * - ro1, ro4
     - output resistance and capacitance of o1 and o4
   * - noise current and voltage
     - input-referred noise, a white part with a flicker corner, as a current across the input and a voltage in series with it
   * - vcg coupling
     - the part of COA A's input voltage that appears in series with COA B's input through the shared vcg, and a current into COA B's node a

The ladder, the source (10 kOhm rppd with 2 pF) and the load (1 kOhm rppd to vdd/2) enter at their values at the corner, with their own noise and the wiring on each node. Every term is measured at the same corner by the model bench, in block runs of the extracted core through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``: each COA closed around its own fed-back output with an ideal current source at its input, each passive driven alone, and the filter's AC and .noise in the same command. No term is typed in.

In normal operation the model says this. The DC gain error is about 0.05 % at tt: 1/(4 K_A) + 1/K_B gives 0.02 %, and the rest comes from the two arrays' ratios and from the output resistance of COA A's o1 against the 30 kOhm of the ladder. The corner sits within 0.2 % of the ideal H(s), but the phase at the corner lags the ideal by about 13 degrees, because each COA follows only up to its loop's crossover (loop A through o4 at four times K_A's bandwidth, loop B through o1). The input impedance of about 90 Ohm at 1 MHz is r_in divided by the loop gain of loop A, which falls with frequency, so it is inductive. Above about 5 MHz the stopband no longer follows the ladder: COA B's input follows COA A's by about 13 % through vcg, and that voltage drives a current through R2 into COA B. The output noise is led by COA B's input noise current, which counts four times at the output, then COA A's, then the input noise voltages of both COAs against the source and the ladder.

Electrical characteristics
--------------------------

The table below is generated by ``make datasheet`` from the folders of one sign-off run of each configuration, after ``make signoff``. Each line names its source, which is one of these:

- extracted core: transistors, with nitcur_core drawn, checked and extracted in the same run, and the ladder, source and load as schematic kit devices
- schematic: transistors from the schematic without wire loads
- model: the Python model of the filter's errors and noise, with its parameters taken from block runs of the extracted core at the same corner
- .noise estimate: an integrated noise from ngspice's .noise, which has no periodic noise analysis
- drawn core: a figure of the layout itself

Each line also names its run, the sign-off command and the bench in it. Minimum and maximum are taken over the corners at which that run measured the figure: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C, bcs passives). A line measured at tt alone says so. The status is the sign-off's verdict on the specification's row, and "pending" marks a row on the project's list of open items.

.. include:: characteristics.rst

Plots
-----

Every plot is written by ``make datasheet`` from the same sign-off folders as the table, except the HD3 against amplitude and the layout.

.. figure:: response_corners.png

   Current gain of the filter at tt, slow_cold and fast_hot, transistors with the extracted core, from the model bench of ``signoff run signoff/nitcur.toml``.

.. figure:: phase.png

   Phase of the filter at tt, transistors with the extracted core, against the model and the specification's ideal H(s), from the model bench of ``signoff run signoff/nitcur.toml``.

.. figure:: noise.png

   Output noise density at tt: the transistors' .noise with the extracted core, and the model's total with its parts (a .noise estimate), from the model bench of ``signoff run signoff/nitcur.toml``.

.. figure:: offset.png

   Output offset of the mismatch samples at tt, extracted core, from the offset bench of ``signoff run signoff/nitcur.toml``.

.. figure:: hd3_amplitude.png

   HD3 at 100 kHz against input amplitude from 50 to 300 uA p-p at tt, slow_cold and fast_hot: the amplitude model (model, from block runs of the extracted core) and the hd3 bench at 200 uA p-p (extracted core), written by ``make sweeps``, which also writes the amplitude sweeps document with every figure.

.. figure:: layout.png

   The drawn core, nitcur_core, pictured by ``make layout-picture`` from the GDS that ``make layout`` builds.

What was run and what was not
-----------------------------

Every line of the table comes from ``signoff run signoff/nitcur.toml`` and ``signoff run signoff/nitcur_core.toml`` on the design as committed. The filter's benches ran at the three corners on the extracted core, except those whose rows the specification holds at tt alone (the -3 dB corner and DC gain of the ac bench, the supply current), which ran at tt alone. The drift bench ran each corner at -40 C and 85 C against its own 25 C run. The mismatch run holds 30 samples with fixed seeds at tt and draws no global process spread. A draw of 30 samples has about 13 % of spread in its sigma, so one draw's offset sigma is not the design's true sigma.

These were not part of the sign-off runs:

- The crossings of the specification's ranges (fast and hot at low supply, slow and cold, passives against transistors) ran once outside CI by ``make crossings``, and their table is in the crossing runs document.
- HD3 and gain against amplitude come from the amplitude model, run once outside CI by ``make sweeps`` at the three corners. The transistors were run at 200 uA p-p at every corner, where the model lies within 1.3 dB of them, and at six amplitudes at tt alone, where the model reads up to 2.6 dB high above 200 uA p-p.
- Noise is a .noise estimate, from the model and from the .noise run of the whole filter. No transient noise was simulated. The model adds the noise of the two COAs and of the passives as uncorrelated and lies within 2 % of the whole filter's .noise at tt.
- The model's stopband above 5 MHz rests on the measured vcg coupling. Between 10 and 300 MHz its gain lies within 4 dB of the extracted core's at tt, and above about 20 MHz the two phases part.
- The output offset sigma misses the specification's 1 uA on the extracted core, and is on the list of open items with its recorded attempts. The stretch rows are printed and gate nothing.
- The fourth-order cascade and the I/Q pair are later work.
