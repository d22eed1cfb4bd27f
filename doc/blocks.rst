Block benches
=============

The block benches are plain decks in benches/ and run in every signoff run at every corner. The
figures below are schematic figures from ``signoff sim signoff/lo.toml BENCH`` at the three corners
(tt: 1.2 V, 27 C; ss_cold: ss and wcs, 1.08 V, -20 C; ff_hot: ff and bcs, 1.32 V, 85 C).

Bank and trim units (bank_unit)
-------------------------------

One bank unit (differential) and one trim unit (single-ended) at 9.5 GHz, with the gate feed of their
bit. The switch is chosen on Q(r - 1), the on-state Q times the on/off ratio less one.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - bank unit on, off (fF)
     - 5.44, 2.29
     - 5.87, 2.38
     - 4.94, 2.18
   * - bank unit Q on, ratio, Q(r - 1)
     - 10.0, 2.38, 13.8
     - 7.5, 2.46, 11.0
     - 11.8, 2.27, 15.0
   * - trim unit Q on, ratio, Q(r - 1)
     - 7.9, 2.88, 14.8
     - 5.9, 2.99, 11.8
     - 9.3, 2.72, 16.0
   * - lowest off-state switch node under full swing (V)
     - -0.07
     - -0.10
     - -0.04

Bank and trim per code (bank_code)
----------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - bank code span, band step (fF, differential)
     - 97.9, 80.2
     - 108.7, 89.1
     - 85.7, 70.1
   * - bank LSB (fF), lowest Q over codes
     - 3.16, 10.7
     - 3.50, 8.0
     - 2.76, 12.6
   * - bank at code 0 band 1, at code 31 band 0 (fF)
     - 116, 294
     - 121, 319
     - 111, 267
   * - trim LSB range, span (fF a drain)
     - 23.2 to 29.1, 174
     - 25.6 to 32.6, 192
     - 20.2 to 25.4, 151
   * - dC/dVdd, bank and trim (fF/V)
     - 16.6, 24.3
     - 47.9, 66.4
     - 8.3, 12.2
   * - vref with every switch on (V)
     - 0.9
     - 0.9
     - 0.9

The dC/dVdd figures come from the on-state switches, whose gates sit at vdd (see the design notes).

Core common mode (core_ac)
--------------------------

The closed core with the buffer at code 16, small-signal at the operating point. f_cm is the peak
of the drain common-mode impedance and f0 that of the differential one. The supply share is the part
of a common-mode current at 2 f0 that returns through the feed coil and header.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - band 0, f_cm/f0 at trim 0 and 7
     - 2.34, 2.07
     - 2.29, 2.03
     - 2.40, 2.12
   * - band 1, f_cm/f0 at trim 0 and 7
     - 2.15, 1.90
     - 2.08, 1.85
     - 2.22, 1.97
   * - supply share of the common-mode current
     - 0.07 to 0.12
     - 0.08 to 0.15
     - 0.06 to 0.10

The plan asks for at most 5% through the supply, and the 1 nH feed coil gives 6 to 15%.

Loop gain (loop_gain)
---------------------

Loop broken at the pair's gates, the secondary loaded by a second pair, trim 4. The figure is the
loop gain where its phase crosses zero, and the frequency there.

.. list-table::
   :header-rows: 1

   * - case
     - tt
     - ss_cold
     - ff_hot
   * - band 0 code 31
     - 1.09 at 7.70 GHz
     - 0.78 at 7.48 GHz
     - 1.32 at 7.93 GHz
   * - band 0 code 16
     - 1.17 at 8.08 GHz
     - 0.86 at 7.88 GHz
     - 1.39 at 8.29 GHz
   * - band 1 code 16
     - 1.48 at 8.89 GHz
     - 1.13 at 8.74 GHz
     - 1.70 at 9.03 GHz

At ss_cold band 0 does not start. The tank's noise current at the loop frequency, 4.0e-22 to 5.7e-22
A^2/Hz, sizes the seeded start-up noise of the top-level benches.

Bias start-up (bias_startup)
----------------------------

The constant-gm reference, the replica gate bias and vref from a supply ramped from zero in 1 us,
with enable low.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - gate bias, vref (V)
     - 0.99, 0.79
     - 0.97, 0.84
     - 1.03, 0.76
   * - reference current (uA)
     - 13.7
     - 11.1
     - 17.3
   * - gate bias at 90% (us from the start of the ramp)
     - 8.3
     - 9.8
     - 6.8

Buffer (buffer_drive, stability)
--------------------------------

The buffer with tank3, balun and 50 ohm, driven at its drains by the waveform the core gives at tt
(0.25 V a side at the fundamental, 5 mV of third harmonic) through 50 ohm a side, at 8.08, 8.63 and
9.17 GHz.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - third harmonic, worst of three (dBm)
     - -7.2
     - -12.4
     - -5.9
   * - first-harmonic rejection (dB)
     - 27.1
     - 18.3
     - 24.6
   * - buffer power (mW)
     - 6.9
     - 3.9
     - 10.6
   * - input capacitance a drain (fF)
     - 37.9
     - 37.3
     - 38.6
   * - mu, smallest from 1 to 60 GHz
     - 1.16
     - 1.17
     - 1.15
