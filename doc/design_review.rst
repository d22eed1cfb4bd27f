Design review
=============

The plan was reviewed before design by reviewers who had no part in it (R1 to R10), a second set of
cases came from a later reading of the plan and the specification (C1 to C4), the first cut was
reviewed with the revised plan (R11 to R24), and the model and the recorded sweeps added their own
findings (M1 to M7). The table keeps each finding with the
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
     - Pair of 260 um in 2-finger instances of 10 um, lv bank and trim switches and a gate bias that
       holds gm (R11), with the transformer at 122 pH and 488 pH for the band top. The loop gain at
       band 0 code 31 is 1.29 at ss_cold and 1.39 at tt. The plan's 1.5 was replaced by a start-up
       time target (R20).
     - loop_gain bench (four codes, every corner); startup bench
   * - R4
     - An hv switch reaches a Q(r - 1) of about 14 at 9.5 GHz, not the 30 that Q 20 at a ratio of 2.5
       needs.
     - high
     - The hv switch gave a Q(r - 1) of 11.0 at ss_cold on the one-unit bench. The switches are now
       sg13_lv_nmos at 0.13 um (R11), with 50.6 (bank) and 41.4 (trim) at ss_cold.
     - bank_unit bench, every corner
   * - R5
     - Off-state switch nodes pulled to vdd put 14 to 32 fF/V on the supply.
     - high
     - Off-state nodes are fed from a level shifted down from vref through per-bit inverters. The
       on-state lv switches follow the supply through their gates by 0.95 fF/V (bank) and 1.6 fF/V
       (trim) at tt.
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
   * - R11
     - The hv pair's fT is 1.0 to 1.3 f0 and the hv bank switches hold the tank Q near 7.5, so the
       loop gain at band 0 code 31 is 1.09 at tt and 0.78 at ss_cold and band 0 never starts at
       ss_cold. The gate bias falls at ss_cold.
     - high
     - lv bank and trim switches, a gate bias that holds the pair's gm (0.091 mS/um at ss_cold and
       0.092 at tt), and the pair and coils sized at band 0 code 31 at ss_cold. Every code starts at
       every corner.
     - loop_gain bench at four codes and every corner; function and startup at ss_cold
   * - R12
     - The tank's second differential peak is at 3.7 to 3.8 f0, so the drain carries only -27 to -34
       dB of third harmonic.
     - high
     - A floating 360 fF capacitor between the drains brings the peak to 3.3 to 3.6 f0 and the drain
       third harmonic to -22 to -26 dB. The plan's 2.8 to 3.2 f0 would take the tuning range below the
       specification, so it is pending (design notes).
     - core_ac fh_ratio; tune drain_h3
   * - R13
     - The gate-bias filter corner is about 55 kHz and its 1 kohm series resistor puts 4.1 nV/rtHz on
       both gates, none of it in the estimate.
     - high
     - Filter corner 2.7 to 3.9 kHz and a 20 ohm series element, sized against its own noise. The
       noise bench multiplies the density at sct from .noise by the common-gate sensitivity and
       counts it with the pair's flicker. A step of vref did not reach the switch nodes within a window, so the vref term is not
       counted yet (pending).
     - bias_dc bench; noise bench (share_sct, share_pair)
   * - R14
     - Pushing read 6 to 13 ns after a 20 mV supply step, while the bias, vref and the pins had not
       followed.
     - high
     - Two runs from enable, each from its own operating point at vdd and at vdd + 20 mV, with every
       pin driven from the supply through 1 kohm.
     - pushing bench (also prints sct and its change)
   * - R15
     - function printed the whole rf_out power of a dead core, and stress stopped before band 0
       settled.
     - medium
     - function, startup and stress print no figure unless the drain swing is running and steady at
       the end of the run.
     - tests/test_dead_core.py
   * - R16
     - The buffer's stability was shown in the differential mode only, while its common-mode input
       faces the core's common-mode tank.
     - medium
     - The stability bench adds the common-mode two-port. Its mu was -1.56 near 42 GHz, and stage 1
       was changed until both modes stay above 1.12 at every corner.
     - stability bench (mu_min_dm, mu_min_cm)
   * - R17
     - The common-gate sensitivity keeps one sign over the trim range at every corner, so every row of
       the table is an end code.
     - medium
     - The search also accepts an interior minimum of the magnitude fitted over all eight codes, and
       only where the spread is well under the step between codes. The sweep beyond the trim range
       (f_cm/f0 from 1.7 to 2.9, two gate biases) shows no null either: the sensitivity falls
       monotonically from about -0.8 to -0.6 GHz/V with more common-mode capacitance, so most of it
       comes from the pair's capacitance against its bias. Not met (pending).
     - tests/test_pnoise_trim.py; make trim; make cm-sweep (runs/cm_sweep/tt.csv)
   * - R18
     - The phase-noise readers accept a table cut in its last number, noise that adds crossings, non-
       UTF-8 input and 1e400.
     - medium
     - The readers refuse a file that does not end with a newline, bytes that are not UTF-8 and values
       that are not finite or lie beyond the float range. A rising crossing is armed 5% of the
       peak-to-peak swing below zero, and the period fit refuses any crossing interval outside 0.5
       to 1.5 fitted periods.
     - tests/test_pnoise_readers.py; tests/test_pnoise_frequency.py
   * - R19
     - The whole signoff run took 52 minutes on 8 cores.
     - medium
     - The settles are shorter now that every code starts within 20 ns. The run is still over the CPU
       budget (pending).
     - .ci/run step times; sim_cpu_s of each bench
   * - R20
     - A class-A pair's running current follows its gm, so the loop gain that 1.5 at ss_cold needs
       costs 29 to 33 mW at tt.
     - high
     - The loop-gain target became start-up within 16 ns at band 0 code 31 at ss_cold. The running
       current turned out to follow the steady swing, and tt power stays near 36 mW. Three attempts
       and the bound are in the design notes, and the row is pending.
     - tune power_mw at tt; startup at ss_cold
   * - R21
     - A gate bias that follows the supply turns the common-gate sensitivity into 300 to 2,500 MHz/V
       of pushing.
     - high
     - The gate bias comes from a supply-independent reference with dVg/dVdd under 0.007 at every
       corner, and 0.97 V at 1.08 V and ss_cold.
     - bias_dc bench; pushing bench
   * - R22
     - Band 1 has no trim optimum, because every cycle enters triode and Cgd follows the bias.
     - high
     - Not met. The triode margin (Vct + Vth - Vg)/3 is about 0.28 V at tt against 1.3 times a drain
       amplitude near 0.47 V, because the voltage-biased pair swings until it enters triode (pending).
     - pending; noise bench neighbour check
   * - R23
     - The filtered bias noise is neither 1/f nor white, and splitting it misplaces the corner.
     - medium
     - The bench carries the whole density from .noise across the offset grid.
     - tests/test_pnoise_flicker.py (baseband_noise)
   * - R24
     - Three corners and five mismatch samples need about 46 minutes of CPU on 8 cores.
     - medium
     - Not met yet (pending).
     - .ci/run; sim_cpu_s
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
     - The core is drawn as one cell with the wiring between its blocks, and its extraction is
       signed off on its own. The acceptance benches still run the schematic with estimated loads.
     - DRC, LVS and extraction in signoff/core.toml; pending (layout-wiring)
   * - M1
     - The noise bench's impulses carried 45 fC while the impulse-sensitivity function divided by
       50 fC, so every thermal line was 0.92 dB low and every flicker corner read high.
     - high
     - The pulse plateau is the charge over the width less one edge. The recorded noise tables made
       before the fix say so and stay pending for a rerun.
     - tests/test_noise_bench.py (impulse_points); signoff/pending (recorded-noise)
   * - M2
     - The model's centre codes agree with the transistors by construction, because the band offset
       is set there, so model_frequency is decided at the four edge codes.
     - medium
     - The bench prints the error at every code and the offset, -9.8 to -19.1 fF against a secondary
       of about 0.4 to 0.7 pF, so the cell runs carry nearly all of the capacitance. The largest
       errors are 0.23, 0.22 and 0.28% at tt, ss_cold and ff_hot, at band 0 code 0 or band 1 code 0.
     - model bench (freq_error_b*_c*_pct, offset_b*_ff)
   * - M3
     - The model's band overlap reads 0.3 to 0.4 points under the transistors' (0.96 against 1.27%
       at ff_hot), because its errors at the top of band 0 and the bottom of band 1 add there.
     - medium
     - The overlap row stays on the tune bench's transistor runs, and the model bench prints both.
     - model bench (overlap_model_pct, overlap_macro_pct)
   * - M4
     - The thermal jitter a period is 0.40 to 0.62 fs, under the 1 fs time precision of Icarus, so each
       edge interval is rounded.
     - low
     - Edges are due at absolute times, so the random walk accumulates in the phase and the rounding
       does not. The testbench checks the jitter with a coefficient ten times the product's.
     - model/lo_model_tb.sv
   * - M5
     - A bank fault moves the model and the transistors together, because the model is fitted to the
       bank that it is given, so model_frequency cannot catch it.
     - medium
     - The planted bank-MSB fault names the overlap row. On a patched copy at tt the tune bench gave
       an overlap of -0.57% and the model bench showed both bands no longer monotonic, with the model
       still within 0.19%.
     - signoff/lo.toml fault bank_msb_half (spec:band_overlap)
   * - M6
     - At 30 pH the tap sweep's own trim search found an interior minimum at trim 3 in band 0 at tt,
       while the trim table holds 7 there (nearer end, no sign change).
     - medium
     - Not settled. The sweep's searches ran at bank code 7 instead of 16 (design notes, Bank code
       lost to a loop variable), and the trim readings scatter between runs by more than the step
       between codes, so the sweep is to be rerun (recorded-noise and trim-search in signoff/pending).
     - make tap-sweep, make trim
   * - M7
     - Over tap returns of 20 to 400 pH, f_cm/f0 moves from 2.44 to 0.79 at the searched trim while
       K_cg stays within -681 to -731 MHz/V in band 0 and -768 to -814 MHz/V in band 1, and the
       flicker corner stays at 2.6 to 4.0 MHz, so on this core the common-mode tank does not set
       the common-gate sensitivity that the embedded capacitor was meant to null.
     - high
     - Not fixed. The sensitivity follows the pair's gate capacitance against its bias, as the
       common-mode sweep showed, and the remedy is a change of the architecture.
     - make tap-sweep (runs/tap_sweep/tt.csv), make cm-sweep; flicker_corner pending
