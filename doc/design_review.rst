Design review
=============

The plan was reviewed before design by reviewers who had no part in it (R1 to R10), a second set of
cases came from a later reading of the plan and the specification (C1 to C4), the first cut was
reviewed with the revised plan (R11 to R24), the model and the recorded sweeps added their own
findings (M1 to M7), the drawn second cut was reviewed with a revised plan (R25 to R38), and a
start-up case at the hot end of the ranges came from a later run (S1). The
table keeps each finding with the fix taken and the test or run that covers it, and says so plainly
where the covering part is not built yet. Severity is the reviewers'.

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
     - 1 nH feed coil between header and centre tap, header fully on about 0.6 ns after enable.
     - core_ac bench: supply share of the common-mode current at 2 f0; tap-sweep target (pending)
   * - R3
     - A 40 to 60 um pair gives a loop gain of 1.0 to 1.4 at band 0 code 31 at ss_cold.
     - high
     - Pair of 280 um in 4-finger instances of 10 um (S1), lv bank and trim switches and a gate bias
       that holds gm (R11), with the transformer at 122 pH and 488 pH for the band top. The loop gain
       at band 0 code 31 is 1.62 at ss_cold and 1.64 at tt. The plan's 1.5 was replaced by a start-up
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
     - The search by sensitivity was replaced: make trim now names the code whose f_cm/f0 lies
       nearest 2.1 and prints every code's ratio, so no end code is taken silently.
     - make trim (fcm_ratio_b*_t* in its log, cal/cm_trim.csv)
   * - R8
     - .ic with uic cannot reach extracted net pieces or VBIC internal nodes.
     - high
     - snsave and snload were tried and do not restore the OSDI devices (71 ps offset after a
       restart). Restarts use .ic on every circuit node and ic= on every coil with uic, and hold each
       node along its saved trajectory for 120 ps while the OSDI devices' internal state catches up
       (design notes, Restarted runs knocked off their state). On the schematic it is shown at tt; the
       extracted core is not simulated yet.
     - noise bench --restart-check at tt; not built yet for the extracted core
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
       comes from the pair's capacitance against its bias. The table now takes the code nearest
       f_cm/f0 of 2.1 (R29), and the noise bench compares it with its neighbours without stopping.
     - make trim; make cm-sweep (runs/cm_sweep/tt.csv); noise bench (trim_margin_*)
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
     - Settled by the rule: the trim table and the tap sweep now both take the code whose f_cm/f0
       lies nearest 2.1 (7 in band 0 at tt, as at 30 pH in the sweep), and the sweep was made again
       at the centre code with the restarted noise bench.
     - make tap-sweep (runs/tap_sweep/tt.csv), make trim
   * - M7
     - Over tap returns of 20 to 400 pH, f_cm/f0 moves from 2.38 to 0.95 (band 0) and 2.20 to 0.87
       (band 1) at the trim code nearest 2.1 while K_cg stays within -716 to -794 MHz/V in band 0
       and -812 to -859 MHz/V in band 1, and the flicker corner stays at 2.3 to 3.4 MHz (tap sweep
       with the restarted noise bench), so on this core the common-mode tank does not set the
       common-gate sensitivity that the embedded capacitor was meant to null.
     - high
     - Not fixed. The sensitivity follows the pair's gate capacitance against its bias, as the
       common-mode sweep showed, and the remedy is a change of the architecture.
     - make tap-sweep (runs/tap_sweep/tt.csv), make cm-sweep; flicker_corner pending
   * - R25
     - The estimated wire loads (12 fF a drain, 10 fF a gate, 5 fF between the gates, 8 fF on the
       centre tap) are eight to fifteen times under the drawn core's extraction (99 and 114, 196 and
       190, 51 and 123 fF). With the extracted loads the band edges at tt fall from 23.15-27.68 to
       21.71-25.33 GHz at the output and the loop gain at band 0 code 31 at ss_cold from 1.29 to 1.20.
     - high
     - Acceptance benches on the extracted core, a floorplan that cuts the wiring to about a third and
       a frequency plan re-centred on the extraction. Not built yet: every acceptance bench still
       simulates the schematic with the estimated loads.
     - not built yet (signoff/pending: layout-wiring)
   * - R26
     - The drawn core is no 9 GHz layout: gn runs 268 um of 0.2 um Metal3 (118 ohm) along 26 gates,
       dp 252 um (111 ohm) carrying 11.7 mA, the sources return through one via and about 376 ohm of
       Metal3 and Metal4, the decap sits about 600 um from the pair, and dp and dn extract at 99.1
       and 113.9 fF. Capacitance-only extraction hides every resistance, and DRC and LVS pass.
     - high
     - A mirror-symmetric floorplan with the pair as a common-centroid array at the transformer
       ports, wide short top-metal straps and a source plane to a decap beside the pair, with each
       track's resistance printed against a stated budget. Not built yet; the present layout carries
       only the merged bank elements and the pair's instance change.
     - not built yet (signoff/pending: layout-wiring, core:spec:drain_cap)
   * - R27
     - The header (9.3 ohm) and the feed (5.47 ohm) leave pct at 0.89 V at tt, following vdd at
       0.8 V/V, and f0 moves about 94 MHz/V per volt of pct, so 224 to 227 MHz/V at the output comes
       from the drain path alone.
     - high
     - A regulated drain feed, with a gate-bias slope that may cancel the residue. Not built yet.
     - not built yet (signoff/pending: lo:spec:pushing, regulator)
   * - R28
     - A current-limited header pulls pct down 2 to 3 V/V with the gate, keeps the pair in triode and
       raises K_cg 2 to 3.4 times, with pushing still 211 to 417 MHz/V.
     - high
     - Rejected; the feed is to be regulated in voltage. The trial runs are in the review.
     - not built yet (signoff/pending: regulator)
   * - R29
     - The phase-noise estimate left out the header's noise through the drain path (9% of the pair's
       term at tt, 28% at ss_cold), fitted 25 crossings against the 50 specified, took its spread
       from two windows of one run, and its trim check stopped band 1 at tt with no figure.
     - medium
     - Each band is settled once and every short run restarts from its saved state (design notes,
       Restarted runs knocked off their state). Frequencies are fitted over 50 crossings, the spread
       comes from two runs restarted from states 0.35 ns apart, and the pair, sct, vref and the drain
       feed at pct_sw each add their whole density. The trim table's code is compared with its
       neighbours against the scatter of its own K_cg between the two states, printed, and never
       stops a band.
     - noise bench at every corner and sample (share_*, trim_margin_*, spread_*); noise bench
       --restart-check at tt; tests/test_noise_bench.py
   * - R30
     - bank_unit's 12 um lv switch and the 381 um band switch see up to 1.99 V between terminals and
       -0.55 V at a node at 1.32 V and -20 C.
     - high
     - Stack where the real swing needs it, after the regulated feed halves the swing. Not built yet.
     - stress bench lv switch figures (signoff/pending: lv-switch-stress)
   * - R31
     - pnoise.read_log returned figures from logs ending in "Timestep too small", "operating point
       could not be found" or a fatal error, which the benches' own log check refuses.
     - medium
     - read_log refuses every line that the benches' check refuses, from one list of patterns in
       pnoise.
     - tests/test_pnoise_readers.py (a case for each ending)
   * - R32
     - doc/datasheet.rst said that the common-mode tank lowers the conversion of the pair's flicker
       noise, while the tap sweep moved f_cm/f0 from 2.44 to 0.79 with K_cg within 7%.
     - medium
     - The description says what was measured: the tank is placed just above 2 f0 by the trim and
       does not set K_cg on this core, with the figures of the tap sweep made again.
     - doc/datasheet.rst against runs/tap_sweep and runs/cm_sweep
   * - R33
     - The clean-clone CI run of the model-and-datasheet revision took 122 minutes on 8 cores with
       44,988 s of simulator cpu.
     - high
     - Restarts for the noise runs, settled kicked runs for the model's check, every bench cut to the
       time its figure needs with start-up margin, the pair as one kit instance a side and the bank
       as one element a bit (doc/cpu.rst).
     - .ci/run wall time per step and summed sim_cpu_s; doc/cpu.rst
   * - R34
     - The 11.5 mA core budget is band 0 code 16 at pct_sw 0.60 V; band 1 draws 1.10 times that and
       the worst code 4% more, and the buffer measures 5.6 mW, so pct_sw 0.65 V gives 23.8 mW.
     - high
     - The worst code of both bands and the measured buffer are budgeted, and three attempts are to be
       recorded. Not built yet.
     - not built yet (signoff/pending: lo:spec:power)
   * - R35
     - At 6.4 s a nanosecond the benches from enable alone cost 8,600 s, and the landed run list of
       about 5,800 ns costs 18,600 s even at 3.2 s a nanosecond.
     - high
     - The reduced extraction must cost no more a nanosecond than the schematic; the run list is cut
       (R33). The reduction is not built yet.
     - doc/cpu.rst; not built yet (signoff/pending: layout-wiring)
   * - R36
     - 170 fF of primary-referred wiring takes band 1's top at ss_cold from 27.73 to 26.9 GHz, and 1
       ohm straps with the capacitance at their far end take tank Q from 8 to 6.4.
     - high
     - A wiring budget net by net in fF and ohms, and the strap resistances in the simulated
       netlist. Not built yet.
     - not built yet (signoff/pending: layout-wiring)
   * - R37
     - About 800 um of lv PMOS for dropout needs about 1 pC on its gate, 2 ns or more from a 0.5 mA
       budget, which takes band 0 code 31 at ss_cold from 18 to about 20 ns, while the seed noise stops
       3 ns after enable.
     - medium
     - A switched preset of the pass gate, and seed noise that lasts until the core has grown out of
       it. Not built yet.
     - not built yet (signoff/pending: regulator)
   * - R38
     - Two runs restarted from one saved state with one deck are identical, so a spread taken between
       them is zero and the ten-times rule passes any sensitivity.
     - medium
     - The two unperturbed runs restart from states 0.35 ns apart, which gave spreads of 1.8 and
       3.1 kHz at tt. vref, which reaches the switch nodes only through slow followers, is measured
       from a second settle with vref 10 mV higher.
     - noise bench (spread_*_khz, kvref_*); tests/test_noise_bench.py
   * - S1
     - Slow MOS, 85 C, 1.08 V: band 0 code 31 grew at 0.14 per ns, over 60 ns to start.
     - high
     - 280 um pair in 2.5 um fingers, faster header, more mirror drop: 20.8 ns, pending.
     - signoff/hot.toml; crossings core_growth row
