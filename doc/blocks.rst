Block benches
=============

The block benches are plain decks in benches/. A signoff run runs those that its rows use
(stability and bias_startup in signoff/lo.toml, six benches in signoff/crossings.toml), and make
crossings records all of them at the crossing corners. The
figures below are schematic figures from ``signoff sim signoff/lo.toml BENCH`` at the three corners
(tt: 1.2 V, 27 C; ss_cold: ss and wcs, 1.08 V, -20 C; ff_hot: ff and bcs, 1.32 V, 85 C).

Bank and trim units (bank_unit)
-------------------------------

One bank unit (differential) and one trim unit (single-ended) at 9.5 GHz, with the gate feed of their
bit. The switches are sg13_lv_nmos at 0.13 um, chosen on Q(r - 1), the on-state Q times the on/off
ratio less one. The stress runs drive 1 V a side on the secondary and 0.5 V on a drain.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - bank unit on, off (fF)
     - 7.78, 2.90
     - 8.52, 3.03
     - 7.03, 2.76
   * - bank unit Q on, ratio, Q(r - 1)
     - 37.5, 2.68, 63.2
     - 27.9, 2.81, 50.6
     - 41.8, 2.55, 64.7
   * - trim unit Q on, ratio, Q(r - 1)
     - 27.8, 2.89, 52.4
     - 20.5, 3.02, 41.4
     - 31.1, 2.74, 54.2
   * - largest lv switch terminal voltage (V)
     - 1.266
     - 1.299
     - 1.309
   * - lowest switch node against the bulk (V)
     - -0.137
     - -0.219
     - -0.044

Bank and trim per code (bank_code)
----------------------------------

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - bank code span, band step (fF, differential)
     - 151.4, 121.1
     - 170.4, 136.6
     - 132.4, 105.7
   * - bank LSB (fF), lowest Q over codes
     - 4.88, 26.2
     - 5.50, 26.5
     - 4.27, 24.3
   * - bank at code 0 band 1, at code 31 band 0 (fF)
     - 160, 432
     - 167, 474
     - 152, 390
   * - trim LSB range, span (fF a drain)
     - 24.2 to 25.2, 172
     - 27.3 to 28.4, 194
     - 21.0 to 22.0, 150
   * - dC/dVdd, bank and trim (fF/V)
     - 0.95, 1.62
     - 3.05, 5.20
     - 0.44, 0.73
   * - dC/dvref, bank and trim (fF/V)
     - -13.7, -10.9
     - -14.7, -11.6
     - -12.6, -10.7
   * - vref with every switch on, off (V)
     - 0.900, 0.900
     - 0.900, 0.900
     - 0.899, 0.899
   * - off-state node level, bank and trim (V)
     - 0.594, 0.593
     - 0.530, 0.529
     - 0.667, 0.625

The bench drives vref at 0.9 V. The gate-bias cell's own vref is 0.83, 0.88 and 0.78 V at the three
corners (bias_dc).

Gate bias (bias_dc, bias_startup)
---------------------------------

The gate-bias cell sets the replica's current density to a multiple of Vgs/R, so the hv pair's gm
holds at the three corners and the bias rises at slow-cold. It does not hold at 85 C with slow or
typical MOS, where the gm falls to 0.078 and 0.083 mS/um (Crossing corners below). vref is a tap at
0.9 of the bias. The gm is read on an hv device of the pair's unit size at the bias with its drain at
vdd. bias_startup ramps the supply from zero in 1 us with enable low, and its time to settle within
1% is the wait before en that the datasheet gives.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - gate bias, vref (V)
     - 0.917, 0.830
     - 0.971, 0.879
     - 0.864, 0.780
   * - pair gm at the bias (mS/um)
     - 0.092
     - 0.091
     - 0.089
   * - dVg/dVdd, dVref/dVdd
     - -0.0006, -0.0006
     - -0.021, -0.019
     - 0.0005, 0.0004
   * - filter corner (kHz)
     - 3.2
     - 2.7
     - 3.9
   * - sct noise at 100 kHz, 1 MHz, 10 MHz (nV/rtHz)
     - 8.5, 0.85, 0.57
     - 7.1, 0.72, 0.54
     - 11.3, 1.04, 0.60
   * - bias current (uA)
     - 60
     - 60
     - 62
   * - gate bias from a dead supply (V), time to 90% and 1% (us)
     - 0.917, 117, 233
     - 0.969, 141, 274
     - 0.864, 96, 192

Core capacitance budget
-----------------------

Differential capacitance referred to the primary at band 0 code 31 at tt, the secondary's elements
multiplied by the 1:4 inductance ratio. Device figures come from an hv device at the tt bias (Cgg
1.85 fF/um, Cdd 0.48 fF/um, Cgd 0.31 fF/um, alike within 1.5% for 2 and 4 fingers of a 10 um
instance), the others from the block benches above.

.. list-table::
   :header-rows: 1

   * - element
     - winding
     - fF
   * - pair gates, 280 um a side, Miller part included
     - secondary
     - 1140
   * - bank at code 31 in band 0
     - secondary
     - 1730
   * - secondary wires
     - secondary
     - 40
   * - pair drains with the Miller part of Cgd
     - primary
     - 150
   * - trim at code 0 with its fixed part
     - primary
     - 280
   * - floating drain capacitor
     - primary
     - 360
   * - buffer input
     - primary
     - 20
   * - primary wires
     - primary
     - 6
   * - total, against 3.4 pF for 122 pH at 7.85 GHz
     -
     - 3730

The gate's share is about 0.31. With a tank Q of 8 (47.7 ohm differential at 7.85 GHz, loop_gain)
and fT/f0 of 1.0, the bound (Q/n)(fT/f0) times that share is about 1.2, against the 1.64 that the
loop-gain bench gives, so the bound is a loose one. The bank at its largest code holds almost half the budget, so a wider pair
buys loop gain only at the cost of tuning range (design notes).

Core common mode and second resonance (core_ac)
-----------------------------------------------

The closed core with the buffer at code 16, small-signal at the operating point. f0 is the peak of the
drain differential impedance, f_H its second peak and f_cm the peak of the drain common-mode
impedance. The supply share is the part of a common-mode current at 2 f0 that returns through the
feed coil and header.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - band 0, f_cm/f0 at trim 0 and 7
     - 2.41, 2.17
     - 2.38, 2.14
     - 2.45, 2.22
   * - band 1, f_cm/f0 at trim 0 and 7
     - 2.23, 2.01
     - 2.19, 1.97
     - 2.28, 2.06
   * - band 0, f_H/f0 at trim 0 and 7
     - 3.62, 3.50
     - 3.57, 3.45
     - 3.69, 3.57
   * - band 1, f_H/f0 at trim 0 and 7
     - 3.46, 3.36
     - 3.40, 3.30
     - 3.54, 3.43
   * - supply share of the common-mode current
     - 0.06 to 0.12
     - 0.07 to 0.11
     - 0.06 to 0.12

The plan asks for f_H at 2.8 to 3.2 f0 and at most 5% of the common-mode current through the supply.
Neither is met (signoff/pending).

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
     - 1.64 at 7.85 GHz
     - 1.62 at 7.62 GHz
     - 1.56 at 8.10 GHz
   * - band 0 code 16
     - 1.71 at 8.24 GHz
     - 1.72 at 8.02 GHz
     - 1.60 at 8.46 GHz
   * - band 1 code 16
     - 1.97 at 8.98 GHz
     - 2.04 at 8.80 GHz
     - 1.81 at 9.15 GHz
   * - band 1 code 0
     - 2.08 at 9.61 GHz
     - 2.24 at 9.48 GHz
     - 1.88 at 9.73 GHz
   * - growth at band 0 code 31 (core_growth, 1/ns)
     - 1.27
     - 1.26
     - 1.15

The tank's noise current at the loop frequency, 4.6e-22 to 6.9e-22 A^2/Hz, sizes the seeded start-up
noise of the top-level benches, which holds 5.0e-22 A^2/Hz.

Buffer (buffer_drive, buffer_startup, stability)
------------------------------------------------

The buffer with tank3, balun and 50 ohm, driven at its drains through 50 ohm a side with 0.25 V a side
at the fundamental and 5 mV of third harmonic, at 8.08, 8.63 and 9.17 GHz. Its tails come from a
threshold-referenced current that stays on while en is low, shown starting from a dead supply by
buffer_startup, and en releases the tail gates. mu is the smallest
Edwards-Sinsky factor from 1 to 60 GHz of the differential and of the common-mode two-port.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - third harmonic at 8.08, 8.63, 9.17 GHz (dBm)
     - -10.1, -4.9, -9.2
     - -6.7, -6.4, -10.3
     - -14.0, -5.5, -6.1
   * - first-, second-harmonic rejection (dB)
     - 23.4, 38.6
     - 23.9, 32.3
     - 21.6, 44.8
   * - buffer power (mW)
     - 5.6
     - 4.5
     - 6.1
   * - input capacitance a drain (fF)
     - 43.0
     - 42.3
     - 43.8
   * - largest npn Vce (V)
     - 1.08
     - 1.10
     - 1.04
   * - tail current from a dead supply (mA)
     - 4.17
     - 3.72
     - 4.18
   * - mu, differential and common mode
     - 1.126, 1.126
     - 1.128, 1.128
     - 1.122, 1.122

Both modes reach their smallest mu at low frequency, where the output reflection sets it, so the two
figures agree. The common mode's own margin is its input reflection, at most 0.98 (48 GHz, ss_cold).
The core drives the buffer harder than this bench, with 0.3 to 0.5 V a side and drain H3 over H1 of
-24 to -29 dB (tune bench), so the top-level figures are better than these at the low edge. Stage 1's
tank is tuned high for the first-harmonic rejection at the top of band 1 at ss_cold, which costs this
bench's 8.08 GHz figure at tt and ff_hot (design notes).

Core layout
-----------

The core is drawn as one cell, ``core``, by layout/core.py from the kit's PCells, and the GDS is
built under build/gds before every signoff run. The cell is 491.5 um by 500.5 um (246,006 um2). Its
devices stand in rows, each with a wiring channel above it, from the bottom edge up.

.. image:: core_layout.png

.. list-table::
   :header-rows: 1

   * - row
     - contents
   * - pair
     - the two m=28 instances as 56 devices of 10 um by 0.45 um in four fingers each, in ABBA groups,
       two dummies at each end, the two gate-bias replicas at the right, one thick-oxide region over
       the row
   * - bank, two rows
     - the elements of bits 0 to 3, and the element of bit 4, each plate, switch, plate and its two
       node feeds, with a dummy unit at both ends of each row
   * - trim
     - elements 0p, 1p, 2p, 2n, 1n, 0n, each plate and switch, with a dummy element at both ends
   * - band
     - the fixed trim plates, the two halves of the floating capacitor, the band element and its two
       node feeds
   * - lv NMOS
     - header inverter, level followers, bit inverters, gate-bias start-up
   * - PMOS
     - supply header, gate-bias mirror and start-up, bit inverters, a well tie beside each device
   * - resistors
     - the remaining rppd, a long one as a series string of straight segments of at most 80 um
   * - capacitors, two rows
     - gate-bias filter and switch-node reference, compensation, and the four 50 um decap plates

A tap line runs under every row of transistors, and the supply strips drop to it on Metal1. A wide
switch between two signal nodes joins its sources on a bar below its fingers. Every other terminal
rises on Metal2 to a Metal3 track in the channel above its row. A net that leaves its row continues on a Metal4 trunk right of the rows, where the other ports are
labelled at the top edge. dp, dn, gp and gn have their trunks left of the rows instead, keep an empty
track on either side in every channel, and leave at the bottom edge on TopMetal2, next to the pair.
MIM plates over the kit's limit of 5625 um2 per device are drawn as equal squares in parallel: the
141 um filter capacitor as four of 70.5 um, the 82 um reference capacitor as two of 57.98 um.

The wiring capacitance of the RF and centre-tap nets, extracted (capacitance only) from the drawn
core with the former pair of 260 um in 5 um fingers in a run of signoff/core.toml, against the
estimated loads that the acceptance benches still carry. It was not extracted again for the 280 um
pair, whose row is 4 devices longer.

.. list-table::
   :header-rows: 1

   * - net
     - extracted wiring, fF
     - of which to vss
     - to the other side
     - estimated load, fF
   * - dp
     - 98.7
     - 63.3
     - 22.1 (dn)
     - 12
   * - dn
     - 113.6
     - 51.0
     - 22.1 (dp)
     - 12
   * - gp
     - 121.0
     - 59.8
     - 26.4 (gn)
     - 10, and 5 to gn
   * - gn
     - 129.1
     - 74.1
     - 26.4 (gp)
     - 10, and 5 to gp
   * - pct
     - 123.4
     - 28.6
     - 63.1 (ret)
     - 8

The core_cap bench drives both drains together, so the floating capacitor carries nothing, and
prints one drain's capacitance at 8.5 GHz with the pair running at band 0, code 16 and trim 4.

.. list-table::
   :header-rows: 1

   * - drain capacitance, fF
     - tt
     - ss_cold
     - ff_hot
   * - schematic
     - 797.2
     - 863.3
     - 729.8
   * - extracted
     - 902.9
     - 972.2
     - 832.2

The schematic figures come from ``signoff sim signoff/core.toml core_cap --schematic`` and the
extracted ones from the signoff run of make test at revision aa21f90. The drain_cap row of
signoff/core.toml bounds the extracted figure to 900 fF at every corner. It is missed at tt and
ss_cold and pending.

With the core's layout key set in a copy of signoff/lo.toml, core_ac simulated the extracted core
with the coils and the buffer at tt, with the former 260 um pair (not run again). lo_core still adds
the estimated loads there, which account for about 0.7% of f0.

.. list-table::
   :header-rows: 1

   * - f0 at code 16, GHz
     - band 0, trim 0
     - band 0, trim 7
     - band 1, trim 0
     - band 1, trim 7
   * - schematic with estimated loads
     - 8.14
     - 8.05
     - 8.82
     - 8.71
   * - extracted
     - 7.36
     - 7.34
     - 7.75
     - 7.73

The drawn core lowers f0 by 9 to 10% in band 0 and by 11 to 12% in band 1, where the bank carries
less of the tank. Band 1 then lies 5% above band 0 at trim 0, against 8% in the schematic, since the
band element's nodes keep their wiring when it is off. The bank and the frequency plan must absorb
this before the acceptance benches run the extracted core (signoff/pending).

Crossing corners
----------------

The block benches also run at seven corners between the locked ones, from signoff/crossings.toml. The
npn follows the MOS except at ss_cold_npn_bcs, which differs from the locked ss_cold in its npn alone,
so there only the buffer benches move (and core_ac and loop_gain, through the buffer's load). ss_bcs
and ff_wcs are at the typical supply and temperature, so they set the passives against the
transistors without the other extremes. ss_hot_1v08 and tt_hot_1v08 put slow and typical MOS at the
hot end of the temperature range and the low end of the supply, where the pair's gm is lowest.

.. list-table::
   :header-rows: 1

   * - corner
     - MOS
     - vdd, temp
     - res, cap
     - hbt
   * - ss_cold_bcs
     - ss
     - 1.08 V, -20 C
     - bcs
     - wcs
   * - ss_cold_npn_bcs
     - ss
     - 1.08 V, -20 C
     - wcs
     - bcs
   * - ff_hot_1v08
     - ff
     - 1.08 V, 85 C
     - bcs
     - bcs
   * - ss_hot_1v08
     - ss
     - 1.08 V, 85 C
     - wcs
     - wcs
   * - tt_hot_1v08
     - tt
     - 1.08 V, 85 C
     - typical
     - typical
   * - ss_bcs
     - ss
     - 1.2 V, 27 C
     - bcs
     - wcs
   * - ff_wcs
     - ff
     - 1.2 V, 27 C
     - wcs
     - bcs

The figures below are schematic figures from the ``make crossings`` run of 2026-12-23 (runs/crossings/,
whose README gives the commands). The tt column comes from signoff/lo.toml in the same run.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold_bcs
     - ss_cold_npn_bcs
     - ff_hot_1v08
     - ss_hot_1v08
     - tt_hot_1v08
     - ss_bcs
     - ff_wcs
   * - bank unit Q on, Q(r - 1)
     - 37.5, 63.2
     - 33.7, 50.4
     - 27.9, 50.6
     - 33.2, 51.4
     - 24.2, 44.2
     - 28.7, 48.5
     - 39.4, 59.0
     - 34.9, 65.3
   * - trim unit Q on, Q(r - 1)
     - 27.8, 52.4
     - 24.9, 41.3
     - 20.5, 41.4
     - 24.7, 42.9
     - 17.9, 36.1
     - 21.3, 40.0
     - 29.1, 48.5
     - 25.9, 54.8
   * - largest lv switch terminal voltage (V)
     - 1.266
     - 1.208
     - 1.299
     - 1.301
     - 1.304
     - 1.295
     - 1.210
     - 1.315
   * - lowest switch node against the bulk (V)
     - -0.137
     - -0.173
     - -0.219
     - -0.050
     - -0.142
     - -0.097
     - -0.138
     - -0.135
   * - bank code span, band step (fF, differential)
     - 161.3, 121.1
     - 139.2, 104.0
     - 181.4, 136.6
     - 141.0, 105.6
     - 181.9, 137.1
     - 161.4, 121.3
     - 139.6, 104.3
     - 183.3, 138.3
   * - bank at code 31 band 0 (fF), trim span (fF a drain)
     - 432, 172
     - 389, 147
     - 474, 194
     - 389, 149
     - 474, 195
     - 432, 172
     - 389, 148
     - 475, 197
   * - dC/dVdd, bank and trim (fF/V)
     - 0.93, 1.62
     - 1.81, 3.20
     - 3.00, 5.20
     - 1.10, 1.93
     - 3.33, 5.70
     - 1.92, 3.33
     - 0.92, 1.61
     - 0.92, 1.59
   * - gate bias at the corner's supply, at 1.08 V (V)
     - 0.917, 0.918
     - 1.003, 1.003
     - 0.971, 0.971
     - 0.864, 0.864
     - 1.002, 1.002
     - 0.937, 0.937
     - 1.034, 0.996
     - 0.808, 0.808
   * - dVg/dVdd at 1.08 V
     - -0.0107
     - 0.3926
     - -0.0211
     - -0.0070
     - 0.8938
     - -0.0617
     - 1.2036
     - -0.0002
   * - pair gm at the bias (mS/um), bias current (uA)
     - 0.092, 60
     - 0.102, 76
     - 0.091, 60
     - 0.087, 62
     - 0.078, 61
     - 0.083, 61
     - 0.100, 76
     - 0.084, 49
   * - filter corner (kHz)
     - 3.2
     - 4.0
     - 2.7
     - 3.9
     - 2.6
     - 3.2
     - 3.9
     - 2.6
   * - gate bias from a dead supply (V), time to 90% and 1% (us)
     - 0.917, 117, 233
     - 1.003, 98, 194
     - 0.969, 141, 274
     - 0.864, 97, 193
     - 1.000, 145, 281
     - 0.937, 118, 234
     - 1.034, 96, 191
     - 0.807, 140, 274
   * - buffer third harmonic at 8.08, 8.63, 9.17 GHz (dBm)
     - -10.1, -4.9, -9.2
     - -9.9, -5.3, -7.9
     - -9.5, -4.3, -5.3
     - -15.8, -7.8, -6.0
     - -7.7, -11.6, -12.8
     - -10.6, -6.5, -10.9
     - -7.4, -7.3, -7.8
     - -11.0, -5.8, -6.3
   * - first-, second-harmonic rejection (dB)
     - 23.4, 38.6
     - 24.7, 34.6
     - 27.2, 51.3
     - 20.9, 53.0
     - 20.2, 48.9
     - 22.4, 35.0
     - 24.1, 28.4
     - 28.2, 50.5
   * - buffer power (mW), largest npn Vce (V)
     - 5.6, 1.08
     - 5.7, 1.13
     - 4.9, 1.14
     - 4.3, 0.99
     - 4.2, 0.95
     - 4.3, 0.97
     - 6.8, 1.09
     - 4.6, 1.06
   * - tail current from a dead supply (mA)
     - 4.17
     - 4.64
     - 3.79
     - 3.55
     - 3.59
     - 3.58
     - 5.19
     - 3.33
   * - mu, smaller of both modes
     - 1.126
     - 1.119
     - 1.129
     - 1.122
     - -1.349
     - 1.125
     - 1.119
     - 1.129
   * - band 0, f_cm/f0 at trim 0 and 7
     - 2.41, 2.17
     - 2.44, 2.21
     - 2.38, 2.14
     - 2.45, 2.22
     - 2.36, 2.12
     - 2.40, 2.17
     - 2.43, 2.21
     - 2.39, 2.15
   * - band 1, f_cm/f0 at trim 0 and 7
     - 2.23, 2.01
     - 2.27, 2.06
     - 2.18, 1.97
     - 2.28, 2.07
     - 2.17, 1.95
     - 2.22, 2.00
     - 2.26, 2.06
     - 2.20, 1.97
   * - band 0, f_H/f0 at trim 0 and 7
     - 3.62, 3.50
     - 3.70, 3.58
     - 3.57, 3.45
     - 3.70, 3.58
     - 3.54, 3.43
     - 3.62, 3.50
     - 3.68, 3.56
     - 3.57, 3.45
   * - band 1, f_H/f0 at trim 0 and 7
     - 3.46, 3.36
     - 3.55, 3.44
     - 3.40, 3.30
     - 3.54, 3.44
     - 3.37, 3.28
     - 3.45, 3.35
     - 3.53, 3.43
     - 3.40, 3.30
   * - supply share of the common-mode current
     - 0.06 to 0.12
     - 0.06 to 0.11
     - 0.07 to 0.11
     - 0.06 to 0.12
     - 0.07 to 0.11
     - 0.06 to 0.12
     - 0.06 to 0.12
     - 0.07 to 0.12
   * - loop gain, band 0 code 31
     - 1.64 at 7.85 GHz
     - 1.93 at 8.14 GHz
     - 1.62 at 7.62 GHz
     - 1.48 at 8.08 GHz
     - 1.22 at 7.61 GHz
     - 1.36 at 7.84 GHz
     - 1.81 at 8.15 GHz
     - 1.45 at 7.58 GHz
   * - loop gain, band 1 code 0
     - 2.08 at 9.61 GHz
     - 2.39 at 9.78 GHz
     - 2.23 at 9.48 GHz
     - 1.82 at 9.70 GHz
     - 1.72 at 9.49 GHz
     - 1.79 at 9.60 GHz
     - 2.21 at 9.81 GHz
     - 1.93 at 9.41 GHz
   * - growth at band 0 code 31 (1/ns)
     - 1.27
     - 1.92
     - 1.26
     - 1.01
     - 0.46
     - 0.76
     - 1.65
     - 0.90

signoff/crossings.toml holds the two block rows of the specification (buffer mu at least 1, gate
bias from a dead supply at least 0.6 V) at these corners, and four of its own: the loop gain at band
0 code 31 at least 1, its small-signal growth rate (core_growth) at least 0.5 per ns, dVg/dVdd at
1.08 V within 0.037 either way, and the buffer bench's third harmonic at least -12 dBm, the output
row's level. The bound on dVg/dVdd keeps 3 K_cg dVg/dVdd, with K_cg up to 0.90 GHz/V, within the
100 MHz/V pushing row. The growth rate is read from the pole of the closed core's differential drain
admittance, g over db/dw at the fundamental's parallel resonance, and single-code runs from enable
reached 90% within 20 ns at 0.5 per ns and above (design notes, Start-up with slow MOS at 85 C). Its
rows use six of the benches, so it runs in CI with the other configurations, and the whole target
took 355 s of cpu.

Four rows are missed and pending (design notes). With slow MOS at 85 C and 1.08 V the growth rate is
0.46 per ns, and signoff/hot.toml's run from enable takes 20.8 ns there. The gate-bias reference
loses its headroom at 1.08 V with slow MOS and bcs resistors, and with slow MOS at 85 C, and dVg/dVdd
there is 0.39 at ss_cold_bcs, 0.89 at ss_hot_1v08 and 1.20 at ss_bcs, while at tt_hot_1v08 it is
-0.062. The buffer's lowest third harmonic falls to -15.8 dBm at 8.08 GHz at ff_hot_1v08 and to
-12.8 dBm at ss_hot_1v08, since stage 1's tank was tuned high for the first-harmonic rejection at
ss_cold, and its mu is -1.35 at ss_hot_1v08. The other figures stay within the rows and the plan's
bounds, except f_H/f0 and the supply share, which miss the plan at the locked corners as well
(signoff/pending).
