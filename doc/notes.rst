Design notes
============

Each entry is a failure met while sizing the first cut, with its cause and the fix. Figures come
from schematic runs at tt unless a corner is named.

Pair too slow for the planned loop gain
---------------------------------------

The planned pair (about 100 um of sg13_hv_nmos at 0.45 um) could not start the core. The loop-gain
bench, with the pair at 160 um and the gate bias at 0.92 V, gave 0.74 at band 0 code 31 and 0.95 at
band 1 code 0. The hv device at minimum length reaches only about 0.09 mS/um at the gate bias that
1.08 V of supply allows, and its transconductance lags by about 30 degrees at 10 GHz. With a lossless
bank and trim the same bench gave 0.96 at band 0 code 31, so no switch design alone could reach the
plan's 1.5. Splitting the pair into short instances (next note) and raising the gate bias to about
1.0 V at tt brought band 0 code 31 to 1.25. The common-mode capacitance added later (below) took it
back to 1.09 at tt and 0.78 at ss_cold, so band 0 does not start at ss_cold. This is pending.

Transformer scaled to 200 pH and 0.8 nH
---------------------------------------

With 250 pH and 1.0 nH, a 160 um pair's gate load put the top of band 1 at 8.2 to 8.8 GHz, short of
the 9.55 GHz the frequency plan needs at tt. Both windings were scaled by 0.8, keeping the 1:2 ratio,
the coupling of 0.75 and the quality factors of the specification (the series resistances follow the
inductances). The primary's common-mode inductance falls to about 41 pH, so the common-mode
capacitance for 2.1 f0 grows to about 0.5 to 0.6 pF a drain. This departs from the plan's coil values
and is entered in the design review.

Gate resistance of multi-finger hv devices
------------------------------------------

One 160 um instance with 16 fingers reported a gate resistance of 37 ohm, because the model's 35 ohm
contact term is per instance and does not fall with the finger count. Its transconductance lagged by
45 degrees at 8.3 GHz. At band 0 code 16 the loop-gain bench gave 1.08 with eight 2-finger instances
a side, 1.22 with eight 4-finger instances and 1.34 with sixteen 2-finger instances of 10 um, which
is how the pair is written. A drawn pair extracted as one device would bring the 35 ohm back, so the
layout must keep the instances apart or the extraction must be checked for it.

Supply header too slow
----------------------

The header gate was driven through 10 kohm and a weak inverter, so the drains took about 5 ns to rise
and the pair sat in triode while the start-up noise decayed. The gate now charges through 2 kohm from
a stronger inverter and the drains reach the supply within about 3 ns of enable.

Secondary common-mode tank split the resonance
----------------------------------------------

With the gate-bias filter capacitor grounding the secondary centre tap at RF, the secondary formed a
second common-mode tank with the gate capacitance. In a run with ideal capacitors, the drain
common-mode impedance peaked at 17.3 and 22.3 GHz instead of once near 19 GHz. A 1 kohm rppd between
the filter and the centre tap blocks that current, and the same run shows a single peak at 19.5 GHz.

Bank simulation cost
--------------------

The band group was first built from 26 code units and each unit had its own gate resistor, so the bank
held 57 PSP switches and 171 poly resistors and took about half of each time step. The band group is
now one switched element sized for the band step, and each bit has one gate resistor for all its
units (their gates are in parallel, so nothing changes electrically). The code units stay one
instance each.

Long node feeds loaded the switch nodes
---------------------------------------

A 500 kohm node feed on a bank unit dropped its on/off ratio to 1.1, because the resistor model puts
half of its body capacitance on each end. The feeds are 18 kohm (bank) and 31 kohm (trim).

Bank and trim follow the supply through their on switches
---------------------------------------------------------

The off-state nodes are biased from vref and do not move with the supply, but an on switch's gate
sits at vdd, so its resistance, and the effective capacitance of the unit, follows the supply. The
bank_code bench gives 15 fF/V at tt and 47 fF/V at ss_cold for the bank, and about 19 fF/V a drain for
the trim at tt. This is not fixed, and the pushing bench records it.

Buffer input divider
--------------------

The buffer was first sized for the plan's drain swing of 0.8 V a side with a strong third harmonic.
The core gives about 0.2 V a side with under 2% third harmonic, and the function bench read -14 dBm at
band 0 with 18 dB of first-harmonic rejection. The input divider now passes about 0.8 of the drain
swing, stage 1 generates most of the third harmonic, and the same bench reads -6.4 dBm.

Buffer stability and output at ss_cold
--------------------------------------

The first buffer had mu of -1.06 near 20 GHz, from under-neutralised base-collector capacitance and an
almost lossless input. The neutralisation capacitors were set at the minimum of S12 and the base bias
resistor was cut to 293 ohm. The ss_cold output was first 8 dB below tt, because the tail current
falls with the supply. A larger tank3 coil and wider tails recovered it. npn tails could not be used,
because the emitters sit only 0.19 V above vss at ss_cold.

HBT self-heating stalled the transient
--------------------------------------

At band 1 the transient stopped at 23 ns with "timestep too small" in a stage 1 npn13G2. The
self-heating node is switched off on the buffer's devices (selft=0), because its time constant is far beyond
any run here.

Snapshots do not restore the devices
------------------------------------

snsave and snload restore a circuit of coils and capacitors exactly (0.04 fs on the crossing times),
but after a restart of the core the crossings were 71 ps away from the uninterrupted run, because the
OSDI devices' state is not in the snapshot. The noise bench therefore settles each band once and runs
its perturbations one after another in the same transient, each with its own settle time.

Hierarchical node names
-----------------------

A source connected to xtop.xcore.dp created a floating node, because inside lo_core the port dp takes
the parent's name (xtop.dp). The benches probe ports by the parent's name.

Start-up from rounding error
----------------------------

With the seeded tank-noise current switched off, band 0 code 16 at tt had an output envelope of only
0.04 mV after 40 ns. With it, the output reached 90% of its settled 0.18 V in 17 ns. Every run that
starts from enable therefore carries the noise current.

Common-mode resonance above 2.2 f0
----------------------------------

After the transformer was scaled, the core_ac bench put the common-mode resonance at 2.79 to 2.41 f0
in band 0 and 2.55 to 2.21 f0 in band 1 over the trim range: the fixed 200 fF a drain was far too
little for the 71 pH common-mode inductance. The trim's fixed part is now about 360 fF a drain and
its elements 1.33 times larger, so band 0 passes 2.1 f0 near trim 6 and band 1 near trim 1 at tt.

Trim search finds no sign change
--------------------------------

The common-gate sensitivity of the core does not change sign across the trim range at tt or
ff_hot. In band 0 it falls in magnitude from -204 to -104 MHz/V from trim 0 to 7, and in band 1 it stays
between -788 and -839 MHz/V. The gate capacitance of the pair moves with its gate bias, and that
part of the sensitivity does not depend on the common-mode tank. The search therefore names the
nearer end, and cal/cm_trim.csv holds that end marked as unbracketed. At those codes the core_ac
bench puts the resonance at 2.07 f0 (band 0, trim 7) and 2.15 f0 (band 1, trim 0) at tt.

Low band edge short at tt
-------------------------

The tune bench gave 24.30 GHz at band 0 code 31 at tt, above the 24.25 GHz the specification asks
for and with no room for the corners. The bank units and the band element were made 17% larger in
area, with their switches widened to keep the on/off ratio.

Code steps within a run
-----------------------

To save simulated time, tune and pushing first stepped the codes within one run a band. At the
low-gain codes the step disturbed the swing: at tt band 0's swing was still moving by 12% a window
15 ns after the step, and at ss_cold band 1 died after the step to code 16, although it starts from
enable at that code. Each code now starts from enable.

Random source steps
-------------------

trrandom with a 1 ps hold forced two time points a picosecond for the whole run, so the hold went to
10 ps with the amplitude scaled to keep the density. At ff_hot, band 0 then stopped twice at about
38.5 ns with "timestep too small" in a buffer npn13G2, long after start-up. The same deck with the
noise as a seeded PWL that stops 3 ns after enable ran to its end, and so did two stress runs at 1.32 V
and -20 C that had stopped the same way at 10 and 27 ns. Every run from enable now carries
that seeded PWL, 5 uA rms in 10 ps steps from the same density, which ends once the core has grown
out of it.
