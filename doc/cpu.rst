Simulation cost
===============

The whole macro is about 110 PSP devices (73 of them sg13_hv_nmos), 88 rppd resistors, 4 VBIC
transistors and the lumped coils. ngspice's rusage on a 3 ns run of the macro shows that loading the
devices takes 80% of the time, about 1 ms an iteration, with two iterations a time point. An
sg13_hv_nmos instance costs about 8 us an evaluation, far more than an lv device or a resistor, so
the hv switch count sets the cost.

Measured at tt on an earlier cut of the bank and trim (about 10 fewer hv devices), with three or four
other simulations sharing the machine's 8 cores:

.. list-table::
   :header-rows: 1

   * - run
     - simulated time
     - time points
     - cpu
   * - tune bench, both bands (one run a band, three codes in each)
     - 120 ns
     - 167,730
     - 623 s
   * - noise bench, one band's perturbation run
     - 93 ns
     - 110,932
     - 434 s

That is about 1.2 time points a picosecond and 3.7 ms a time point, or about 4.5 s of cpu for each
nanosecond of the macro. Every bench prints sim_points and sim_cpu_s, so each corner's figures are in
the signoff report.

Budget
------

Every code of the top-level benches starts from enable. Stepping the code within one run was tried
for tune and pushing, but at the low-gain codes a step left the swing still moving 15 ns later
(band 0 at tt) or let it die (band 1 at ss_cold). The noise bench settles each band once for its
perturbation windows, which include the trim check, and once more for its impulse run, because
snapshots cannot restore the OSDI devices (see the design notes).

.. list-table::
   :header-rows: 1

   * - bench
     - simulated time a corner
     - minutes allowed
   * - function
     - 2 x 36 ns
     - 40
   * - tune
     - 6 x 45 ns
     - 60
   * - startup
     - 6 x 41 ns
     - 60
   * - stress
     - 6 x 31 ns
     - 60
   * - pushing
     - 6 x 58 ns
     - 60
   * - noise, nominal corner
     - 2 x 213 ns of perturbation run and 2 x 89 ns of impulse run
     - 120
   * - noise, mismatch sample (no trim check)
     - 2 x 140 ns and 2 x 89 ns
     - 120

About 1,730 ns a corner and 460 ns a mismatch sample make about 7,500 ns, or roughly 9 cpu hours:
a whole signoff run takes over an hour on 8 cores, against the 30 minutes that CI aims at. The
trim search of make trim is one run of about 340 ns a band and corner, outside CI.
