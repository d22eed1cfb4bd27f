Simulation cost
===============

A signoff run is held to at most 10,000 s of summed simulator cpu, so that CI lands within two hours
on a 2-core machine and within 30 minutes on 8 cores. Every command bench prints its sim_cpu_s, and
CI prints the sum. The cut comes from simulated time, never from a row: every row keeps its corners
and mismatch samples.

Cost a nanosecond
-----------------

The transient cost of the macro is in device evaluation, about 85% of the analysis time, and not in
the matrix. The table replaces one group of devices at a time by idealised stand-ins on a copy of
the cells (accounting only, never in the product). Each figure is the median of eight runs of the
function bench's band-0 deck at tt (code 16, trim 7) cut to 8 ns from enable at the 1 ps maximum
step, one ngspice on one thread at a time, on a machine shared with other simulations (the
baseline ranged from 11.7 to 17.9 s). Every run took the same 11,018 time points, so the
differences are cost a Newton iteration. At 8 ns the drains are still growing, and a steady
oscillation costs more: the whole function bench at tt took about 2.1 s a nanosecond.

.. list-table:: Cost per nanosecond
   :header-rows: 1

   * - group replaced
     - instances
     - analysis s for 8 ns, median (range)
     - s a ns
     - share of the baseline
   * - none (baseline)
     - --
     - 13.99 (11.69 to 17.91)
     - 1.75
     - 100%
   * - every rppd, by a plain resistor
     - 56
     - 10.17 (9.39 to 15.64)
     - 1.27
     - 73%
   * - every rppd, by a plain resistor with its two end capacitances
     - 56
     - 10.63 (9.09 to 17.25, 5 runs)
     - 1.33
     - 76%
   * - every cap_cmim, by a plain capacitor
     - 40
     - 13.47 (11.64 to 16.70)
     - 1.68
     - 96%
   * - bank and trim lv switches, by an ideal switch with its on resistance and junction capacitance
     - 12
     - 11.81 (9.46 to 13.84)
     - 1.48
     - 84%
   * - buffer npn13G2 and lv devices, by Gummel-Poon and level-1 devices
     - 31
     - 9.41 (8.37 to 12.14)
     - 1.18
     - 67%
   * - buffer npn13G2 only
     - 4
     - 12.58 (11.25 to 20.12)
     - 1.57
     - 90%
   * - buffer lv devices only
     - 27
     - 10.97 (8.98 to 15.65)
     - 1.37
     - 78%
   * - bias generator, by two sources at its operating point and the 20 ohm series element
     - 25
     - 10.68 (9.91 to 13.94)
     - 1.34
     - 76%
   * - pair as 26 repeated instances a side instead of one with m=26
     - 52 for 2
     - 19.25 (18.27 to 20.28)
     - 2.41
     - 138%
   * - every group above but the pair
     - 153
     - 3.87 (3.59 to 4.35)
     - 0.48
     - 28%

The savings do not add: the groups share the Newton iterations. Repeating the pair's instances costs
about 4 us an hv evaluation, and the rppd model about 3.8 s of the 14, in the model and not in its
capacitance, because its iterations fall by 12% with or without the end capacitances. Before the
bank became one element a bit and the pair one kit instance a side, the same deck took 33.7 s
(design notes, Simulation cost of the bank units and the pair).

Simulated time
--------------

Each bench is held to the simulated time below, at every corner and sample. function, startup and
stress grow from the seeded tank noise from enable, because they judge start-up; tune, pushing and
the model's check start the tank with a kick at 2 ns; the noise bench settles each band once and
restarts its short runs from the saved state (design notes, Restarted runs knocked off their
state). A restart is its 120 ps hold, the step at 150 ps, 2 ns of settling and 53 periods, about
8.6 ns in band 0 and 8.1 ns in band 1.

.. list-table::
   :header-rows: 1

   * - bench
     - runs a corner or sample
     - simulated time a corner or sample
     - runs of a signoff
     - simulated time a signoff
   * - function
     - 2 from enable, 31 ns
     - 62 ns
     - 3 corners and the dotting fault at tt
     - 248 ns
   * - tune
     - 6 from a kick, 22 ns
     - 132 ns
     - 3 corners and the bank-MSB fault at 3 corners
     - 792 ns
   * - startup
     - 6 from enable, 32 ns
     - 192 ns
     - 3 corners
     - 576 ns
   * - stress
     - 6 from enable, 24 ns
     - 144 ns
     - 3 corners at 1.32 V and -20 C
     - 432 ns
   * - pushing
     - 12 from a kick (6 codes at vdd and vdd + 20 mV), 18 ns
     - 216 ns
     - 3 corners
     - 648 ns
   * - noise, tt
     - a band: 2 settles of 15 ns, 10 restarts, an impulse run of about 30 ns, and for the trim
       comparison 2 settles and 4 restarts at the neighbouring codes
     - about 400 ns
     - 1
     - about 400 ns
   * - noise, ss_cold, ff_hot and each mismatch sample
     - a band: 2 settles of 15 ns, 8 restarts, an impulse run of about 30 ns
     - about 250 ns
     - 2 corners and 5 samples
     - about 1,750 ns
   * - model
     - 2 settles of 15 ns at the band centres, their 2 impulse runs of about 29 ns, 4 kicked runs of
       16 ns at the edge codes, and 2 runs of 32 ns from enable at the slowest and fastest growing
       codes
     - about 216 ns
     - 3 corners
     - about 650 ns

The trim comparison settles both neighbouring codes of each band again, about 64 ns a band, so it
runs at tt only. The model bench takes the start-up delays of the other four codes from their
small-signal growth rates (benches/model_growth.sp) between its two runs from enable. tune stays at
22 ns, because the third harmonic at rf_out still rises 0.024 dB/ns there at ss_cold, and startup at
32 ns, because band 0 code 31 at ss_cold settles only by 23.9 ns. The crossings configuration adds
its block decks, which print no cpu figure. In all about 5,500 ns of the macro make a signoff run.

Measured
--------

The signoff run of make test at revision aa21f90 on the 8-core development machine, with make
model-table and make crossings running beside it, summed 12,452 s of simulator cpu over 33 runs,
against 11,920 s over 31 runs at revision 6806a3c with the former 260 um pair, 23,478 s over 30 runs
in a clean-clone run of revision f28cf46 (whose noise bench stopped early at tt) and 44,988 s in the
clean-clone CI run of revision 53fb28f. The run took 36 minutes of wall time, of which the planted
faults took 4. signoff/hot.toml adds three runs of 32 ns from enable, 155 s.

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - sim_cpu_s in the clean-clone run of f28cf46
     - sim_cpu_s now
   * - noise
     - 3 corners and 5 samples
     - 8,409
     - 5,703 (936 at tt, 670 and 698 at ss_cold and ff_hot, 672 to 684 a sample)
   * - model
     - 3 corners
     - 3,972
     - 1,459
   * - pushing
     - 3 corners
     - 2,683
     - 1,144
   * - startup
     - 3 corners
     - 2,417
     - 1,099
   * - stress
     - 3 corners
     - 2,684
     - 947
   * - tune
     - 3 corners
     - 1,241
     - 742
   * - function
     - 3 corners
     - 628
     - 355
   * - planted faults
     - bank MSB (tune at 3 corners), dotting (function at tt)
     - about 1,400
     - 848

The clean-clone CI run of revision 8d80627, with nothing else on the machine, summed 11,096 s over 30
runs (noise 4,970, model 1,350, pushing 1,062, startup 996, stress 856, tune 699, function 369 and the
planted faults 795 s) and took 27.5 minutes from a fresh clone. The run is still 11% over the
budget, and the noise bench is 45% of it. Its mismatch samples alone
cost about 3,100 s. Levers not yet taken are one-sided steps for the drain feed, unperturbed restarts
fitted from the end of the hold instead of after the step's settling, and shorter settles where the
steady-swing check allows (signoff/pending, ci-cpu-budget). The signoff run of revision aa21f90
is 25% over the budget: the 280 um pair costs up to 7% more a bench, and signoff/hot.toml and the
wider crossings configuration add about 160 s. The clean-clone CI run of revision 27c8699, with
nothing else on the machine, summed 12,517 s over 33 runs and took 31.5 minutes from a fresh clone.
