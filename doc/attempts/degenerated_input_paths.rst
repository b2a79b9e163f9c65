Offset attempt: degenerated input paths
=======================================

This attempt changed only the transresistance stages and the bias block, with the landed output stage. Every transresistance mirror has an rppd source resistor (0.25 V on the PMOS mirrors, each in a well tied to its source, 0.6 V on the NMOS return mirrors), local 10 uA branches shift each stage's cascode gates by the same drop, COA B's inn path carries four 1.5 pF MIM bypass capacitors, COA B's inputs run at half width (about 6 uA an input), the input sinks have four times their area, and the bias block's replica has the mirrors' drop so that COA A's input sits at vcm.

Figures are from the schematic unless named, with ``signoff sim signoff/nitcur.toml BENCH --corner tt,slow_cold,fast_hot --schematic -j 3``; the offsets are the offset bench at tt, 30 samples at ``--seed`` 1, 2 and 3, pooled by variance.

.. list-table::
   :header-rows: 1

   * - Figure
     - Landed design
     - This attempt
   * - Offset sigma, whole filter, 90 samples
     - 1.676 uA
     - 1.531 uA (1.501, 1.484, 1.603 by seed)
   * - Offset sigma of the input paths and bias alone (output stage at mm_ok=0), 90 samples
     - 1.419 uA
     - 0.346 uA
   * - Linear sum of the whole filter (a scratch sum of threshold and mobility terms)
     - 1.866 uA
     - 1.390 uA
   * - DC gain sigma, 90 samples
     - 1.265 %
     - 1.216 %
   * - loop_pm at fast_hot
     - 60.65 deg
     - 60.22 deg (56.98 deg on the extracted core)
   * - hd3 at slow_cold
     - -56.3 dBc
     - -56.1 dBc (-55.9 dBc on the extracted core)
   * - Supply current at tt
     - 0.684 mA
     - 0.710 mA

Result: the input paths fell from 1.42 to 0.35 uA, but the output arrays, untouched here, keep the filter at 1.53 uA, above the specification's 1.0 uA.

This attempt is kept on the branch ``input`` of the project's repository and is not part of the landed design: its extracted core's operating points at -40 C and its transients ran past 20 minutes a run, so no whole sign-off run of it finished.
