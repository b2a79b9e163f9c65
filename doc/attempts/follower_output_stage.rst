Offset attempt: flipped-follower output stage
=============================================

This attempt changed only the output stage, with the landed input paths: every output array has a flipped-voltage-follower diode side with a floating pull between its two gate buses, cascode biases from replicas of its own unit, and units at a lower gm/I (W/L 2 for the NMOS and 5 for the PMOS units of A o4, B o1 and B o4; COA A's o1 at W/L 6 with 2.6 times the landed area), with CA raised to 9.2 and 1.95 pF. Its steps are in Design failures, Output stage with flipped-follower inputs.

Figures are from the schematic, with ``signoff sim signoff/nitcur.toml BENCH --corner C --schematic``; the offsets are the offset bench at tt, 30 samples at ``--seed`` 1, 2 and 3, pooled by variance.

.. list-table::
   :header-rows: 1

   * - Figure
     - First cut (pull 3.8 uA, CA 8.6 and 1.8 pF)
     - Kept (pull 2.7 uA, CA 9.2 and 1.95 pF)
   * - Offset sigma, whole filter, 90 samples
     - 1.72 uA
     - 1.615 uA
   * - Offset sigma of the arrays alone (input paths and bias at mm_ok=0), 90 samples
     - 0.98 uA (scratch linear sum)
     - 0.915 uA (0.896, 0.755, 1.068 by seed)
   * - DC gain sigma, 90 samples
     - 0.56 %
     - 0.554 %
   * - loop_pm at fast_hot
     - 60.3 deg
     - 60.8 deg
   * - hd3 at slow_cold
     - -52.0 dBc
     - -51.0 dBc
   * - hd2 at tt, slow_cold and fast_hot
     - -51.8, -51.5 and -57.2 dBc
     - -54.7, -53.9 and -57.1 dBc
   * - Supply current at tt
     - 0.802 mA
     - 0.791 mA

Result: the DC gain sigma met the plan's 0.7 %, but the arrays kept 0.915 uA against the 0.6 uA that the plan gives them. The units carry it (0.887 uA with every other device of the stage at mm_ok=0): their idle current, the drivers' 8 uA and the pull's 2.7 uA, sits at the lowest gm/I that the follower node's window allows, a lower pull cost hd3 at slow_cold, and a lower gm/I of the in-loop arrays cost loop margin.

This stage is kept on the branch ``output`` of the project's repository and is not part of the landed design. Merged with the degenerated input paths and drawn (branch ``integrate``), its schematic gave loop_pm 59.7 deg at fast_hot and hd3 -51.0 dBc at slow_cold (``signoff sim signoff/nitcur.toml ac loop hd3 --schematic``), DRC and LVS passed on its drawing, but no sign-off run of it was finished: the operating point of its extracted core at -40 C took ngspice's gmin stepping for more than ten minutes a run, and the offset of the merged design was not measured.
