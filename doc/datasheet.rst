24.25 to 27.5 GHz LO macro
==========================

Description
-----------

The macro is a local oscillator for a 5G millimetre-wave transceiver in IHP SG13G2. Its output is
the third harmonic of a class-F23 oscillator that runs at 8.08 to 9.17 GHz. The oscillator is a
voltage-biased cross-coupled pair of sg13_hv_nmos devices on a 1:2 transformer. The secondary drives
the gates and carries a 5-bit switched capacitor bank with a band element. A floating capacitor
between the drains pulls the transformer's second differential resonance towards three times the
fundamental, so the drain voltage carries a third harmonic. The primary centre tap returns to the
pair's sources through an embedded decoupling capacitor and a 30 pH tap return. With the drain
capacitance and the 3-bit common-mode trim bank this forms a common-mode tank that resonates just
above twice the fundamental, placed there by the trim for each band and corner. On this core the
common-mode tank does not set the pair's common-gate sensitivity, which carries most of the flicker
noise into phase noise: the tap sweep moved f_cm/f0 from 2.38 to 0.95 in band 0 and from 2.20 to
0.87 in band 1 with that sensitivity within 11% and 6%, and the common-mode sweep found no null
(runs/tap_sweep, runs/cm_sweep, both made with the former pair of 260 um in 5 um fingers). A two-stage
neutralised npn13G2 buffer tuned at the third harmonic drives 50 ohm through a balun.

The codes are static pins and the macro contains no logic. The coils are lumped models, because the
kit has no inductor model, and every other element is a device of the kit.

::

   vdd ─[header]─ feed 1 nH ─ pct ─────────┐ primary centre tap
                              │            │
                           [decap]   ┌─ dp ══╗╔══ gp ─┬──────┐
                              │ ret  │ [cdm] ║║       │      ├─[pair 280 um]─ vss (sources)
                         30 pH return├─ dn ══╝╚══ gn ─┼──────┘
                              │      │ 122 pH : 488 pH   ├─[bank 5b + band]─ code[4:0], band
                             vss     │         sct ─ 20 ohm ─ RC filter  ─ [bias] ─ vref
   trim[2:0] ─────────[trim]─────────┤
                                     └─ dp, dn ─[buffer]─ tank3 ─ balun ═ rf_out 50 ohm

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, one domain
   * - en
     - in
     - high runs the pair and the buffer. The gate bias, its filter and vref stay on while low.
   * - band
     - in
     - 0 selects band 0 (lower frequencies), 1 selects band 1
   * - code[4:0]
     - in
     - binary fine code, where 0 gives the highest and 31 the lowest frequency of a band
   * - trim[2:0]
     - in
     - common-mode trim, one code per band and corner (see Use)
   * - rf_out
     - out
     - single-ended third harmonic into 50 ohm

The static pins are meant to be driven by logic on the same supply. The testbenches drive them from
vdd or vss through 1 kohm.

Operating conditions
--------------------

The macro is specified over a supply of 1.08 to 1.32 V and a temperature of -20 to 85 C. Every
figure below is given at the three corners of the specification.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - vdd
     - temperature
     - resistors, capacitors, npn
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - ff_hot
     - ff
     - 1.32 V
     - 85 C
     - bcs

The device stress rows are taken at 1.32 V and -20 C with each corner's models. Where a figure is
measured over codes, the lowest, centre and highest code of each band are run (0, 16 and 31), and
phase noise is taken at each band's centre code.

Use
---

The gate-bias reference starts from a dead supply with en low, and en must be asserted only once
the gate bias has settled. The bias reaches the centre tap through an RC filter with a corner of
2.6 to 4.0 kHz, and settles within 1% of its final value 274 us after a 1 us supply ramp at ss_cold
and 281 us at the slowest crossing corner (bias_startup, schematic), so en should follow the supply
by at least 300 us. The pair does not start while the bias is still charging, because a gate bias well under
its threshold leaves the pair without gain. With the bias settled, the output reaches 90% of its
settled amplitude within the start-up figure of the table below after en rises.

band selects the band and code[4:0] the frequency within it. A higher code adds capacitance on the
secondary and lowers the frequency. On the schematic the two bands overlap, and together they cover
24.25 to 27.5 GHz at every corner (rows freq_low, freq_high and band_overlap below). The drawn core
does not reach 27.5 GHz (see Not met).

trim[2:0] sets the common-mode resonance. It must be set to the code of the trim table for the band
and the corner. The table holds the three corners of the specification only. The table below is the
trim table as written by ``make trim`` (in cal/cm_trim.csv): at each corner and band the code whose
f_cm/f0 lies nearest 2.1, with f_cm/f0 at that code.

.. list-table::
   :header-rows: 1

   * - corner
     - band 0 trim
     - band 0 f_cm/f0
     - band 1 trim
     - band 1 f_cm/f0
   * - tt
     - 7
     - 2.173
     - 4
     - 2.093
   * - ss_cold
     - 7
     - 2.136
     - 2
     - 2.112
   * - ff_hot
     - 7
     - 2.217
     - 6
     - 2.091

Figures
-------

The table gives every row of the specification at every corner, from the last whole signoff run.
In that run every figure comes from the schematic. The acceptance benches simulate the whole macro (pair,
bank, trim and capacitors of the core as schematic with estimated wire loads, the lumped coils and
the schematic buffer), because the extracted core is not yet run by them (see Not met). The netlist
"configured" marks a block deck, which simulates the schematics of the cells that it
instantiates. A cell marked missed is outside the limit.

.. include:: datasheet_figures.rst

Frequency against code
~~~~~~~~~~~~~~~~~~~~~~

The real-number model gives the output frequency at every code of both bands. The transistor points
are the codes that the model bench also runs on the macro. The figure is made by
``python doc/plots.py frequency`` from runs/model/, and its title names the netlist of the
transistor points.

.. figure:: frequency_code.png

   Output frequency (3 f0) against code for both bands at tt, ss_cold and ff_hot. Lines are the
   model and circles the transistors, from the model tables in runs/model/.

Phase noise
~~~~~~~~~~~

ngspice has no periodic noise analysis and its devices are silent in transient, so the phase noise
is an estimate. Each band's core is settled once, and the short runs restart from its saved state.
The thermal line combines a 16-phase impulse-sensitivity function with device densities from
.noise. The non-thermal line sums each pair device's flicker density, and the whole densities of the
gate bias at sct, of vref and of the drain feed at pct_sw, each through its own frequency
sensitivity from the restarted runs (vref's from a second settle). The output figure is the
fundamental's plus 9.5 dB, and the flicker corner is the offset where the two lines meet.

.. figure:: phase_noise.png

   Phase noise at the output against offset at the centre code of both bands at tt, with the
   thermal and non-thermal lines and the flicker corner, from the noise rows in runs/noise_edges/
   (``make noise-edges``, estimate on the schematic with the former pair of 260 um in 5 um fingers,
   not run again since).

Output spectrum
~~~~~~~~~~~~~~~

.. figure:: spectrum.png

   Harmonics at rf_out into 50 ohm at band 0 code 16 at tt, from the table of a tune run on the
   schematic (``signoff sim signoff/lo.toml tune --corner tt``). The levels are read over the last
   40 periods of the bench's window, as the bench reads them, and the third harmonic matches the
   figure that the run printed.

The fourth and fifth harmonics are not rows of the specification and are shown for the user's
filter planning.

Start-up
~~~~~~~~

.. figure:: startup.png

   Envelope of rf_out and of the differential drain voltage after en rises, at the slowest of the
   six codes at tt, each over its settled value, from the table of a startup run on the schematic
   (``signoff sim signoff/lo.toml startup --corner tt``). Each window holds two periods of the
   settled fundamental.

The runs start from a seeded tank-noise current, because a symmetric core started without noise
grows only from rounding error.

Common-mode resonance
~~~~~~~~~~~~~~~~~~~~~

The common-gate sensitivity K_cg, the shift of f0 per volt on both gates together, sets how the
noise of the pair and of the gate bias reaches the phase. A common-mode resonance at exactly twice
the fundamental should bring it to a null. On this core K_cg keeps one sign over f_cm/f0 of 1.7 to
2.9 in both bands and at both gate biases (runs/cm_sweep/tt.csv), because the part that follows the
pair's gate capacitance against its bias does not depend on the common-mode tank.

.. figure:: cm_sweep.png

   K_cg against f_cm/f0 at the centre code of both bands at tt, with capacitance added to or taken
   from the common-mode tank at the gate bias and 60 mV above it, from the common-mode sweep
   (``make cm-sweep``) on the schematic with the former 260 um pair, not run again since.

The tap sweep varies the tap return from 20 to 400 pH, takes at each the trim code whose f_cm/f0
lies nearest 2.1, and records f_cm/f0 and the flicker corner. It shows what the embedded decoupling
capacitor and its short return buy against a common-mode tank closed through a longer return. On
this core they buy little: f_cm/f0 moves from 2.38 at 20 pH to 0.95 at 400 pH in band 0 while K_cg
changes by less than 11%, and the flicker corner stays at 2.3 to 3.4 MHz in both bands.

.. figure:: tap_sweep.png

   f_cm/f0 at the chosen trim and the flicker corner at the output against the tap return at tt,
   from the tap sweep (``make tap-sweep``, runs/tap_sweep/tt.csv, estimate on the schematic with the
   former 260 um pair, not run again since).

Behavioural model
-----------------

model/lo_model.sv is a timed real-number model of the macro for system simulation in Icarus Verilog
(``-g2012``). It has the macro's control pins and gives the output as real values and an edge.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - port
     - direction
     - function
   * - en, band, code[4:0], trim[2:0]
     - in
     - as on the macro
   * - rf_out
     - out (real)
     - output voltage into 50 ohm, sampled at each quarter of the output period
   * - frequency
     - out (real)
     - output frequency (3 f0) in Hz, 0 while disabled
   * - phase
     - out (real)
     - output periods since the start-up delay ended
   * - clock
     - out
     - rises once each output period
   * - ready
     - out
     - high from the end of the start-up delay until en falls

The fundamental is the low resonance of the transformer tank. With the differential inductance
matrix [[L1, M], [M, L2]] and capacitance matrix [[C1, Cm], [Cm, C2]] between the drain pair and the
gate pair, the resonances satisfy det(I - w^2 L C) = 0, and the model takes the larger root in
1/w^2. C1 holds the pair's drain side, the floating capacitor, the buffer input, the wire loads and
the trim at its code. C2 holds the pair's gate side, the wire loads and the bank at its band and
code, plus one effective-capacitance offset a band. Each output period carries a Gaussian jitter of
variance c T, where c comes from the thermal line of the phase-noise estimate at the band centre, so
the edge times follow a seeded random walk. Edges are due at absolute times, so rounding to the 1 fs
time precision does not accumulate. The start-up delay is interpolated over code between the
enable-to-90% times at codes 0, 16 and 31.

The model bench (``signoff sim signoff/lo.toml model --corner CORNER``) fits every parameter at the
corner. The coils come from coils/transformer.sp. One AC run at 8.6 GHz gives the pair with its loads
as a two-port and the bank and trim at every code, and the bit weights are a least-squares fit
whose largest residual is under 0.04 fF. The transistors' frequencies at codes 0, 16 and 31 of
both bands come from settled runs started by a kick (the centre codes settled and saved as the noise
bench does, the edge codes run for 16 ns), and the centre code of each band sets that band's
offset. The other four codes are predictions. The start-up delays come from two runs from enable,
at the slowest and the fastest growing code, and the small-signal growth rate of each code between
them (benches/model_growth.sp). An impulse run restarted from each centre's saved state gives the
thermal line by the noise bench's method. The bench then runs the model over all 64 codes
in Icarus and prints the largest error, the overlap of both and whether the model's codes fall
monotonically. A self-checking testbench (model/lo_model_tb.sv, ``make model-test``) checks the
outputs at rest and after disable, the monotonic order of codes, the edges against the frequency
output and the jitter, and fails on any unknown output after enable.

The table gives the model's error against the schematic at each simulated code (make model-table,
runs/model/). The error at the centre codes is zero because the offset is set there.

.. list-table::
   :header-rows: 1

   * - corner
     - band 0 code 0
     - band 0 code 31
     - band 1 code 0
     - band 1 code 31
     - largest
     - offset band 0, band 1
     - overlap, model and transistors
     - jitter a period, band 0 and band 1
   * - tt
     - -0.24%
     - 0.13%
     - -0.11%
     - 0.22%
     - 0.24%
     - -16.2, -19.5 fF
     - 1.96%, 2.41%
     - 0.45, 0.49 fs
   * - ss_cold
     - -0.21%
     - 0.14%
     - -0.14%
     - 0.23%
     - 0.23%
     - -18.3, -21.3 fF
     - 1.79%, 2.24%
     - 0.50, 0.48 fs
   * - ff_hot
     - -0.22%
     - 0.11%
     - -0.14%
     - 0.21%
     - 0.22%
     - -13.5, -17.1 fF
     - 2.06%, 2.49%
     - 0.44, 0.53 fs

The specification allows 0.5%. The model's overlap reads 0.43 to 0.46 points under the
transistors', because its errors at band 0 code 0 and band 1 code 31 add there, so the overlap row is
judged on the transistors (tune bench) and the model's figure is printed beside it. The thermal line
behind the jitter is -115.3 dBc/Hz (band 0) and -113.4 dBc/Hz (band 1) at 1 MHz at tt at the output.

Layout
------

The core (pair, bank, trim, floating capacitor and decoupling capacitor, with the gate-bias
network) is drawn as one cell, ``core``, from the kit's parameterised cells. In the signoff run of
make test at revision aa21f90 it passes DRC and LVS and has an area of 246,006 um2. Its rows are described in
the block-bench notes (Block benches, section Core layout).

.. image:: core_layout.png

Not met
-------

The items below are not met in the runs named, all on the schematic in the signoff run of make test
at revision aa21f90 unless another run is named. Each stays open until it is met.

.. list-table::
   :header-rows: 1
   :widths: 22 28 50

   * - item
     - figure
     - reason
   * - total power at tt, at most 20 mW
     - 39.5 mW (tune)
     - The running current of the voltage-biased pair follows its steady swing, which grows until
       the pair enters triode, and the drains are fed from the supply through a header switch. The
       regulated drain feed of the plan is not built yet.
   * - supply pushing, at most 100 MHz/V
     - 462, 863 and 402 MHz/V at tt, ss_cold and ff_hot (pushing)
     - The header and the feed coil let the drain voltage follow the supply at about 0.8 V/V, and
       f0 follows the drain voltage. The regulated drain feed is not built yet.
   * - flicker corner, at most 1 MHz (and the 200 kHz stretch)
     - 3.06 MHz at tt, 10.2 MHz at ss_cold and 3.08 MHz at ff_hot, the worse band (noise)
     - The pair's own flicker sets 48 to 65% of the non-thermal line at 1 MHz, and the gate bias at
       sct and the drain feed most of the rest. The common-gate sensitivity of -732 to -982 MHz/V has
       no null within or beyond the trim range.
   * - flicker corner over mismatch at tt
     - 2.81 to 3.18 MHz, the worse band of each of five samples (noise)
     - The pair's own flicker sets the corner, as at the nominal corners.
   * - start-up with slow MOS at 85 C and 1.08 V, at most 20 ns
     - 20.8 ns at band 0 code 31 (signoff/hot.toml), growth 0.46 per ns (core_growth at ss_hot_1v08)
     - The gate bias cannot rise above about 1.0 V from 1.08 V, and a wider pair or a faster header
       that would start the core in time raises the npn stress at fast MOS, 1.32 V and -20 C past
       1.5 V or lets the buffer oscillate near 30 GHz (design notes).
   * - tuning range on the drawn core
     - 21.71 to 25.33 GHz at the output at tt, against 24.25 to 27.5 GHz (Design review of the LO
       macro plan, third round, finding R25, a run of the tune bench's codes with the drawn second
       cut's extracted wire loads and its 260 um pair)
     - The acceptance benches still simulate the core's schematic with estimated wire loads, so
       none of the figures above is of the drawn core. The drawn core's wiring is several times
       larger, the layout is not yet a 9 GHz floorplan, and its capacitance takes the top of band 1
       below 27.5 GHz.
   * - bank and trim switch stress at 1.32 V and -20 C
     - up to 2.04 V between terminals, nodes down to -0.61 V (stress, ss_cold)
     - The secondary swings further than the 1 V a side that the single lv switch was sized for. A
       stack with a biased mid-node is needed. The plan's bound is 1.32 V and -0.3 V.
   * - gate bias against the supply with slow MOS and fast resistors, or at 85 C
     - dVg/dVdd at 1.08 V of 0.39 (ss_cold_bcs), 1.20 (ss_bcs), 0.89 (ss_hot_1v08) and -0.062
       (tt_hot_1v08) (crossing corners)
     - The reference's mirror runs out of drop at 1.08 V at the first three, so the bias follows the
       supply there, and at tt_hot_1v08 its two mirror outputs sit at unequal drops. The core still
       starts, but pushing is much worse there.
   * - buffer third harmonic at fast-hot and slow-hot at 1.08 V
     - -15.8 dBm at 8.08 GHz (buffer bench, ff_hot_1v08), -12.8 dBm (ss_hot_1v08)
     - Fast npn and bcs capacitors tune tank3 above the band's low edge, and at 1.08 V the tails
       carry 15 to 16% less current. The buffer bench drives a weaker third harmonic than the core
       does, and the whole macro has not been run for its spectrum at these crossings.
   * - buffer stability with slow MOS and npn at 85 C and 1.08 V
     - mu of -1.35 (stability, ss_hot_1v08)
     - Not yet analysed. The other corners give 1.12 to 1.13.

The phase noise at 1 MHz meets its row at every corner (-107.9, -106.6 and -107.3 dBc/Hz at tt,
ss_cold and ff_hot, the worse band). The crossing corners are from the ``make crossings`` run
recorded in runs/crossings/.

Some figures of the design plan are also missed without breaking a row of the specification. The
second differential resonance lies at 3.3 to 3.6 f0 instead of 2.8 to 3.2 f0, because the floating
capacitor that would place it takes the tuning range below the specification. The noise bench
compares the trim table's code with its neighbours at tt only. The first-harmonic rejection at band 1
code 0 at ss_cold is 20.0 dB against its 20 dB row, and the npn stress at fast MOS, 1.32 V and -20 C
is 1.49 V against 1.5 V and the plan's 1.45 V, both with no margin left after the pair was widened
for the start-up at 85 C.
