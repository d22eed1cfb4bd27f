Simulation cost
===============

The whole macro is about 70 sg13_hv_nmos instances (52 of them the pair's), about 90 lv devices,
about 130 rppd resistors, 4 VBIC transistors and the lumped coils. An sg13_hv_nmos instance costs
about 8 us an evaluation, far more than an lv device or a resistor, so the pair's instance count and
the bank's resistors set the cost. The second cut replaced 41 hv switches with lv devices.

Measured at tt with the second cut, with six to ten other simulations sharing the machine's 8 cores
(sim_cpu_s and sim_points of each bench):

.. list-table::
   :header-rows: 1

   * - run
     - simulated time
     - time points
     - cpu
   * - function bench, both bands
     - 2 x 32 ns
     - 70,699
     - 198 s
   * - tune bench, six codes
     - 6 x 36 ns
     - 235,810
     - 714 s
   * - startup bench, six codes
     - 6 x 32 ns
     - 211,504
     - 621 s

That is about 1.1 time points a picosecond and 3.0 ms a time point, or about 3.2 s of cpu for each
nanosecond of the macro. A maximum step of 2 ps instead of 1 ps cut the points by 27% but only 15% of
the cpu, and moved the output frequency by 0.13% and the output power by 0.26 dB (function bench at
tt, against 0.09% and 0.19 dB between 1 ps and 0.5 ps), so the step stays at 1 ps.

Budget
------

Every code of the top-level benches starts from enable. Stepping the code within one run was tried
for tune and pushing, but at the low-gain codes a step left the swing still moving 15 ns later
(band 0 at tt) or let it die (band 1 at ss_cold). function, startup and stress grow from the seeded
tank noise, because they judge start-up. tune, pushing and noise start from a fixed differential
kick of 1 pC at 2 ns, which settles the drains by about 12 ns at ss_cold. The noise bench settles each band once for its
perturbation windows, which include the trim check, and once more for its impulse run, because
snapshots cannot restore the OSDI devices (see the design notes).

.. list-table::
   :header-rows: 1

   * - bench
     - simulated time a corner
     - minutes allowed
   * - function
     - 2 x 32 ns
     - 40
   * - tune
     - 6 x 22 ns
     - 60
   * - startup
     - 6 x 32 ns
     - 60
   * - stress
     - 6 x 32 ns
     - 60
   * - pushing
     - 12 x 20 ns (each code at vdd and at vdd + 20 mV)
     - 60
   * - noise, nominal corner
     - 2 x 131 ns of perturbation run and 2 x 58 ns of impulse run
     - 120
   * - noise, mismatch sample (no trim check)
     - 2 x 61 ns and 2 x 58 ns
     - 120
   * - model
     - 6 x 32 ns from enable, 2 x 18 ns of reference run and 2 x 58 ns of impulse run
     - 60

The model bench repeats the startup bench's six runs, because its start-up delays and its
transistor frequencies come from them, and the impulse runs of the noise bench's thermal estimate at
both band centres. It took 2,357 s of cpu at tt with two of its runs at once and about eight other
simulations on the machine.

Every code now reaches 90% within 20 ns. About 1,200 ns a corner and 240 ns a mismatch sample make
about 4,800 ns of the macro in a signoff run. The cpu this costs depends on how many runs share the
machine: the CI run of the previous revision summed 17,474 s of simulator cpu over 24 command-bench
runs, and the clean-clone run of this revision on the 8-core development machine, with eight runs at
once, summed 32,365 s over 23 of them (the noise bench at tt stopped early) and took 82 minutes
of wall time, for example 480 to 560 s for the function bench a corner
against 198 s measured alone. Either is well over the 10,000 s that lets CI land within two hours on
2 cores (signoff/pending). The mismatch samples take about 1,600 s each there, because each runs both
bands' perturbation and impulse runs. The trim search of make trim is one run of about 380 ns a band
and corner, outside CI, about 4,000 s of cpu a corner. The rows of signoff/crossings.toml add about
180 s of cpu to a signoff run, because they use five block decks at five corners.

Extracted core
--------------

The extracted core carries about 10,000 wiring capacitors beside its devices. The same 4 ns of the
macro from enable at tt, band 0, code 16, with a 1 ps maximum step, took 18 s of cpu with the
schematic core and 1,046 s with the extracted one, for the same 4,030 time points. That is about
260 s a nanosecond, so the function bench alone would take about 17,000 s a corner, and the
acceptance benches still simulate the schematic with estimated wire loads (signoff/pending). The
small-signal core_ac bench takes about 25 minutes of cpu with the extracted core, against 18 s.
