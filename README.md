# Nitcur

Nitcur is a current-mode second-order low-pass filter for a receiver baseband on IHP SG13G2, built from sg13_hv MOS at 3.3 V. It takes up to 200 uA peak-to-peak from a passive mixer into a virtual ground and delivers the filtered current into the next stage with unity DC gain and a -3 dB corner of 0.907 MHz. The pole rests on kit resistors and MIM capacitors and on loop gain, not on a device transconductance, so the corner drifts only with the passives.

Two current operational amplifiers (COAs) of one topology do the work. COA A is the input follower: its o4 output is fed back to its input, which holds the mixer side at a virtual ground, and its o1 output passes a quarter of the current into the Kilinc-Cam ladder. COA B is the output follower: its o1 output is fed back to the end of the ladder, and its o4 output restores the scale into the load. The DC gain is the 1:4 ratio of COA B over that of COA A, so an error common to both cancels.

```
                 +------------ o4 -----------+
                 |                           |
 mixer --------> in --[ COA A ]-- o1 --> top --R1 20k--> middle --R2 10k--> inb --[ COA B ]-- o4 --> out
 (10 kOhm || 2 pF                        |                 |                |                |   (1 kOhm to vdd/2)
  to vcm)                             C1 5 pF           C2 5 pF             +------ o1 ------+
```

Each COA is a transresistance stage (NMOS common-gate current inputs held at vcm, cascode mirrors into one high-impedance node a that carries the compensation capacitor CA) followed by an Arbel-Goldminz class-AB transconductance stage with two balanced outputs, o1 and o4, in the ratio 1 to 4 and of opposite sign. The transfer is

    Iout/Iin = G1 G2 / (C1 C2 s^2 + (G1 C1 + G2 C1 + G1 C2) s + G1 G2)

with f0 = 2.25 MHz and Q = 0.354 for the values above. The design follows "A simple and useful current operational amplifier design" (Uygur and Kuntman), sections 3 and 4.

## Results

Every figure below comes from the extracted core: the layout of nitcur_core (the bias block and both COAs) is drawn, checked and extracted in the same run, and the filter's ladder, source and load stay schematic. The runs are `signoff run signoff/nitcur.toml` and `signoff run signoff/nitcur_core.toml` on the design as committed. The corners are tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -40 C, wcs passives) and fast_hot (ff, 3.6 V, 85 C, bcs passives).

| Row | Limit | tt | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|
| corner_typ, -3 dB corner | 0.8163 to 0.9977 MHz | 0.921 MHz | not a row there (0.764 MHz) | not a row there (1.134 MHz) | met |
| corner_drift, from 25 C at -40 C and 85 C | -4 to +4 % | +0.62 %, -0.77 % | +0.65 %, -0.83 % | +0.56 %, -0.69 % | met |
| dc_gain_typ, gain at 1 kHz | 0.98 to 1.02 | 0.99948 | not a row there | not a row there | met |
| gain_corners, gain at 100 kHz, 200 uA p-p | 0.95 to 1.05 | 0.9933 | 0.9907 | 0.9952 | met |
| hd3, 200 uA p-p at 100 kHz | -45 dBc or less | -68.3 dBc | -56.2 dBc | -74.4 dBc | met |
| loop_pm, lesser of loops A and B | 55 deg or more | 61.7 deg | 66.0 deg | 57.0 deg | met |
| offset_sigma, 30 mismatch samples | 1.0 uA or less | 2.14 uA | not a row there | not a row there | not met, pending |
| offset_sigma_stretch (stretch) | 0.5 uA or less | 2.14 uA | not a row there | not a row there | not met, gates nothing |
| supply_current, without the reference | 1.2 mA or less | 0.683 mA | not a row there | not a row there | met |
| core_startup, drawn core from 0 V, DC step | 0.95 to 1.05 | 0.99929 | 0.99932 | 0.99919 | met |
| headroom, least vds - vdsat at rest (own row) | 100 mV or more | 113.5 mV | 110.9 mV | 114.2 mV | met |
| bias_loop_pm, bias block's loops (own row) | 55 deg or more | 77.9 deg | 79.2 deg | 76.5 deg | met |
| model_corner, model against transistors | -3 to +3 % | not built | not built | not built | pending |
| noise_stretch, model (.noise estimate) | 20 nA rms or less | not built | not built | not built | stretch, not built |

The corner at slow_cold and fast_hot is the drift bench's figure at that corner's own temperature. The loop bench also gives each loop's crossover: loop A at 7.8, 6.3 and 9.1 MHz and loop B at 7.3, 6.1 and 8.2 MHz at tt, slow_cold and fast_hot; loop B is the lesser margin at every corner. At tt the supply bench also gives 0.421 mA for COA A and 0.186 mA for COA B, each measured stand-alone in its rest configuration; those two copies are the schematic blocks without wire loads, not the extracted core.

The offset bench also prints the DC gain of each sample. Magic extracts each finger as a device of its own with its own mismatch draw, so the extracted core and the schematic do not draw the same samples:

| Offset bench at tt, 30 samples a draw | Extracted core | Schematic |
|---|---|---|
| offset sigma, signoff's own draw (`signoff run`) | 2.14 uA | 1.64 uA |
| offset sigma, pooled over four draws (that one and `signoff sim ... offset --samples 30 --seed 1` to `3`, 120 samples) | 1.98 uA | 1.67 uA |
| dc_gain sigma, pooled likewise | 1.21 % | 1.26 % |

The extracted core's pooled figure lies 19 % above the schematic's, about twice the spread expected between two sets of 120 samples; the cause was not isolated.

Where the schematic (`signoff sim signoff/nitcur.toml BENCH --schematic`, without wire loads) differs from the extracted core by more than 1 %, it gives:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| loop_pm | 64.9 deg | 68.6 deg | 60.7 deg |
| corner_drift at -40 C and 85 C | +0.63 %, -0.78 % | +0.66 %, -0.84 % | +0.57 %, -0.70 % |

The extraction costs loop B about 3 to 4 degrees, from the wiring capacitance that the schematic without wire loads lacks.

## Crossings

`make crossings` runs the shortest benches once at every crossing that the specification's ranges allow, on the extracted core, and writes `doc/crossings.rst` (a generated file) with every figure. It is not part of CI. The last run gave:

| Crossing | -3 dB corner | loop_pm | hd3, gain at 200 uA p-p | Headroom | Bias loops | Stress at 240 uA p-p and after a 300 uA p-p burst |
|---|---|---|---|---|---|---|
| ss, 3.0 V, -40 C, wcs passives | 0.764 MHz | 66.0 deg | -56.2 dBc, 0.9907 | 110.9 mV | 79.2 deg | -52.6 dBc, gain 0.9900; recovered within one period |
| ff, 3.0 V, 85 C, bcs passives | 1.135 MHz | 57.5 deg | -72.7 dBc, 0.9952 | 109.5 mV | 76.7 deg | not run |
| ss, 3.0 V, 85 C, wcs passives | 0.753 MHz | 63.8 deg | -69.1 dBc, 0.9904 | 127.6 mV | 79.1 deg | -56.3 dBc, gain 0.9888; recovered within one period |
| ff, 3.0 V, -40 C, bcs passives | 1.149 MHz | 59.7 deg | -64.4 dBc, 0.9953 | 101.5 mV | 76.8 deg | not run |
| tt, 3.0 V, 27 C | 0.921 MHz | 62.0 deg | -66.8 dBc, 0.9932 | 112.3 mV | 78.0 deg | not run |
| tt, 3.6 V, 27 C | 0.921 MHz | 61.4 deg | -69.7 dBc, 0.9933 | 114.5 mV | 77.8 deg | not run |
| ss, 3.0 V, -40 C, bcs passives | 1.152 MHz | 61.5 deg | -57.4 dBc, 0.9954 | 110.9 mV | 77.4 deg | not run |
| ff, 3.6 V, 85 C, wcs passives | 0.751 MHz | 62.0 deg | -72.7 dBc, 0.9903 | 114.2 mV | 78.3 deg | not run |

Every crossing meets every row that holds at every corner, and the headroom row of the project's own; the least headroom, 101.5 mV, falls at ff, 3.0 V, -40 C. The stress runs are judged against the hd3 and gain rows as well, and the burst against a difference of 1 % from the steady state one period after it ends.

## Amplitude sweeps

The Python model of the whole filter carries the long amplitude sweeps. `python3 -m nitcur.sweeps` is a command bench: in one ngspice run of the core it closes each COA's loop, sweeps a DC current into its input at several levels of its free output (o1 of COA A from -1.2 to +1.2 V about vdd/2, o4 of COA B from -0.3 to +0.3 V), and takes RA and CA from an AC run of node a, and the ladder, source and load values from test copies of their kit devices. The model then integrates node a of each COA (CA dv_a/dt = i_e - v_a/RA), the ladder, the source and the load over seven periods of 100 kHz, and takes HD3 and gain by FFT over the last four. `make sweeps` runs it with the hd3 bench at tt, slow_cold and fast_hot on the extracted core and writes `doc/amplitude.rst` and `doc/hd3_amplitude.png` (generated files). It is not part of CI and takes about 6 minutes. The last run gave, at 200 uA p-p:

| Corner | HD3, model | HD3, transistors | Gain, model | Gain, transistors |
|---|---|---|---|---|
| tt | -68.4 dBc | -68.3 dBc | 0.9932 | 0.9933 |
| slow_cold | -54.9 dBc | -56.2 dBc | 0.9897 | 0.9907 |
| fast_hot | -73.7 dBc | -74.4 dBc | 0.9952 | 0.9952 |

![HD3 against amplitude](doc/hd3_amplitude.png)

Above 200 uA p-p the model reads high. At tt the hd3 bench at six amplitudes (`signoff sim signoff/nitcur.toml hd3 --corner tt --at amplitude=25u,50u,75u,100u,125u,150u`, peak values) gave -92.3, -83.8, -80.5, -68.3, -60.2 and -53.6 dBc from 50 to 300 uA p-p, where the model gives -92.0, -82.8, -80.1, -68.4, -58.8 and -51.0 dBc. The model takes each free output's swing as quasi-static, and its surface through five levels is the likely limit at the largest swings. A model held at vdd/2, without the surfaces, misses by 5.6 dB at tt (Design failures, Amplitude model with its free outputs held).

## Layout

![Layout of the drawn core](doc/layout.png)

The core, nitcur_core (the bias block and both COAs with their compensation capacitors), is drawn by `layout/core.py` with the kit's PCells and straight wires. The picture is a generated file, written from the built GDS by `make layout-picture`. The script reads every device's w, l and fingers from the schematic in `circuits/`, so a resized device needs no change to it, unless its fingers no longer divide among the pieces that its placement table names (the script stops and says so). A device added to the schematic must be named in the placement table, and the script stops and lists any device that is not. You build the GDS into `build/layout/` and check it with:

    make layout
    signoff run signoff/nitcur_core.toml

Each device row has a channel above it, where every net of the row has its own Metal2 track; Metal1 straps rise from the terminals to the tracks, a Metal3 trunk over the middle of a net's terminals joins its tracks in a column, and Metal4 buses above the columns join the trunks of nets that leave a column. Each matched group is common-centroid with dummies at its ends: the o4 and o1 arrays with their diode units (the o1 unit and its diode in two fingers each), each COA's input sinks (COA A's with the bias replica's sink), its input mirrors and its return mirror, and the bias amplifier's pair and load.

| Check (`signoff run signoff/nitcur_core.toml`) | Result |
|---|---|
| size | 338.2 x 314.6 um (nitcur_core.area_um2 = 106,419 um2) |
| drc | no violation in the kit's deck |
| lvs | 141 devices and 10 ports match, in the port order of the configuration |
| pex | 3,594 fF of wiring capacitance (nitcur_core.wiring_fF), no wire resistance |

Two kit rules are also measured on the built GDS by the project's own script, `make rules` (`python3 layout/rules.py build/layout/nitcur_core.gds`), which `make test` runs:

| Rule | Figure | Limit |
|---|---|---|
| LU.b, largest distance from any point of N+ outside a well to a substrate tie | 17.62 um | 20 um or less |
| least space beside Metal1 wider than 0.3 um, over a run above 1 um | 1.45 um | 0.22 um or more |
| least space beside Metal2 to Metal5 wider than 0.39 um, over a run above 1 um | 0.50 um (Metal3), 0.60 um (Metal4), 2.00 um (Metal5); no such Metal2 | 0.24 um or more |
| least space where width and run both pass 10 um | 2.00 um (Metal5) | 0.6 um or more |
| least space beside TopMetal2 wider than 5 um, over a run above 50 um | no TopMetal2 | 5 um or more |

The kit's deck passes an N+ area when any part of it lies within 20 um of a tie, while the project's figure is taken from every point, so it is the stricter of the two. A row that grows wider may need more ties in its placement table: this figure and DRC's LU.a show where.

## Running

You need ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), KLayout, Magic and netgen, Python 3 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the project's machines. The project writes no checks of its own for what `signoff` judges.

The main job prints the filter's response at tt on the extracted core and plots it into `doc/response.png` (a generated file, made by this command):

    make response

The test command, which `.ci/run` calls after installing what it needs, runs the unit tests, draws the core and measures its two kit rules, and then runs `signoff run` on every configuration in `signoff/`:

    make test

A whole run of `.ci/run` on a clean clone, with an empty HOME and nothing beside it, took 6 minutes on 8 cores, with the Python packages already in pip's cache: about 4 minutes for `signoff/nitcur.toml` with its 30 mismatch samples and two planted faults, and 2 minutes for `signoff/nitcur_core.toml`.

## Sign-off

Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. Today `signoff/nitcur_core.toml` ends `SIGNOFF PASS`, and `signoff/nitcur.toml` ends `SIGNOFF OPEN`: everything that fails there is on the list of open items in `signoff/pending`, which CI prints. It holds these rows:

| Item | Why it is open |
|---|---|
| nitcur:spec:offset_sigma | 2.14 uA on the extracted core (1.98 uA over 120 samples) against 1.0 uA; out of reach of the recorded attempts (Design failures, Output stage for linearity and matching) |
| nitcur:spec:model_corner | the model is not built |
| model_bench, model_fault | the model bench and its planted fault come with the model |
| datasheet | the datasheet comes with the model |
| input_conductance | the input conductance of COA A and the mirror-gate poles have no bench of their own |
| gain_spread | the DC gain of the offset samples spreads by 1.21 % sigma against 1 % aimed |

Three planted faults are `[[fault]]` entries, each a patch under `tests/faults/` that `signoff` applies to a copy. The two circuit faults rebuild the layout from the patched schematic, so that the extracted core carries them: COA B with an o4 of three working units must fail dc_gain_typ (0.750 on its extraction), and COA A with the compensation capacitor of COA B must fail loop_pm (0.9 deg at fast_hot). The layout fault, in `signoff/nitcur_core.toml`, joins the pieces of each resistor at the wrong ends, and LVS must fail.

## Files

| Path | Contents |
|---|---|
| `circuits/` | one block a file: nitcur_bias, nitcur_tr, nitcur_out, nitcur_coa (with the sizings nitcur_coa_a and nitcur_coa_b), nitcur_core, nitcur_openloop, nitcur_lpf |
| `benches/` | ngspice decks: ac, drift, loop, offset, hd3, supply, headroom, bias_loops, startup, overload, the amplitude model's block runs (sweeps), and the shared source, load and reference in `fixture.sp` |
| `nitcur/` | the measurements (corner finder, Tian's phase margin, HD3 from an FFT, headroom, overload recovery), the bias-loop probe, the crossing runs, the amplitude model and its runs, and the plots |
| `tests/` | unit tests of the measurements and of the rule measurements, their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `signoff/` | the configurations of the filter (kind models) and of the drawn core (kind analog), the locked limits and the list of open items |
| `crossings/` | the configuration of the crossing runs, with the corners where the passives cross the transistors |
| `sweeps/` | the configuration of the amplitude model's runs, which adds the model bench to the filter's |
| `layout/` | the script that draws the core, the one that pictures it, and the measurement of two kit rules |
| `doc/` | the design review tables, the notes on design failures, the crossing table and the plots |

| Port of nitcur_lpf | Direction | Use |
|---|---|---|
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground |
| iref | input | 10 uA reference current into the bias |
| vcm | output | the input level, near vdd/2, for the mixer side |
| in | input | signal current from the mixer, held at vcm |
| out | output | filtered current into the next stage, near vdd/2 |
