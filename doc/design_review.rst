Design review
=============

The plan was reviewed before design by reviewers who had no part in it, and a second set of cases
came from a later reading of the plan and the specification. The table keeps each finding with the
fix taken and the test or run that covers it. Severity is the reviewers'.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix, or the reason for none
     - covered by
   * - R1
     - A switched bank on the primary adds 0.5 to 0.8 pF of common-mode capacitance a drain, so the
       common-mode resonance cannot reach 2 f0 at any trim code.
     - high
     - The switched bank is on the secondary. The primary carries the pair, the buffer input and the
       trim, whose fixed part sets most of the common-mode capacitance.
     - core_ac bench: f_cm/f0 at each band centre with trim 0 and 7, every corner
   * - R2
     - At 2 f0 the header and supply carry about half of the common-mode current, bypassing the tap
       return.
     - high
     - 1 nH feed coil between header and centre tap, header turned on over about 1 ns.
     - core_ac bench: supply share of the common-mode current at 2 f0; tap-sweep target (pending)
   * - R3
     - A 40 to 60 um pair gives a loop gain of 1.0 to 1.4 at band 0 code 31 at ss_cold.
     - high
     - Pair of 160 um in sixteen 2-finger instances a side at about 1.0 V of gate bias, and the
       transformer scaled to 200 pH and 0.8 nH to keep the band top with that gate load. The loop
       gain at band 0 code 31 is 1.09 at tt and 0.78 at ss_cold, below the plan's 1.5 (pending).
     - loop_gain bench (four codes, every corner); startup bench
   * - R4
     - An hv switch reaches a Q(r - 1) of about 14 at 9.5 GHz, not the 30 that Q 20 at a ratio of 2.5
       needs.
     - high
     - The switch was chosen on the one-unit bench: 14 um at 0.45 um, Q(r - 1) of 11.0 at ss_cold and
       13.8 at tt. Budgets use that figure.
     - bank_unit bench, every corner
   * - R5
     - Off-state switch nodes pulled to vdd put 14 to 32 fF/V on the supply.
     - high
     - Off-state nodes are fed from vref through per-bit inverters. The on-state switches still follow
       the supply through their gates (see the design notes), which is pending.
     - bank_code bench (dC/dV per code); pushing bench
   * - R6
     - Equal band step and code span leave no overlap once each band's trim code is applied.
     - high
     - Code span 98 fF against a band step of 80 fF at tt, band edges taken with each band's own
       trim code.
     - tune bench overlap_pct; the model bench (pending)
   * - R7
     - The trim search can return an end code silently.
     - medium
     - Codes 0 and 7 first; no sign change raises an error naming the nearer end.
     - tests/test_pnoise_trim.py
   * - R8
     - .ic with uic cannot reach extracted net pieces or VBIC internal nodes.
     - high
     - snsave and snload were tried and do not restore the OSDI devices (71 ps offset after a
       restart). Each band is settled once and the perturbations follow in one transient.
     - noise bench (two unperturbed windows give the spread); design notes
   * - R9
     - Symmetric benches start from rounding error.
     - medium
     - Every run from enable carries a seeded tank-noise current sized from the loop-gain bench's
       .noise.
     - tests/test_benches.py checks every deck that starts from enable
   * - R10
     - The noise bench needs 25 to 80 minutes a corner.
     - medium
     - Cost per step measured (doc/cpu.rst); minutes set per bench.
     - doc/cpu.rst
   * - C1
     - The filter capacitor grounds the secondary centre tap at RF, and the secondary's own
       common-mode tank splits the drain common-mode resonance into peaks at 1.9 and 2.4 f0.
     - high
     - 1 kohm rppd between the filter and the centre tap. An ideal-capacitor run showed peaks at 17.3
       and 22.3 GHz without it and a single peak at 19.5 GHz with it.
     - core_ac bench (f_cm/f0)
   * - C2
     - The flicker row can pass at a trim code that the table does not hold.
     - high
     - The noise bench takes every figure at the table's code and fails when its own search picks
       another.
     - noise bench
   * - C3
     - Closed trim switches short the high-impedance vref through their node-bias resistors.
     - high
     - Each bit's node feed comes from an inverter supplied from vref, low when the switch is on.
     - bank_code bench prints vref with every switch on
   * - C4
     - Cell-by-cell extraction leaves out the wiring between the core's blocks.
     - high
     - The core is to be drawn as one cell with its wiring. Not built yet.
     - pending (layout)
