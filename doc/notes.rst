Design notes
============

Each entry is a failure met while sizing, with its cause and the fix. Figures come from schematic
runs at tt unless a corner is named. The entries up to the trim search belong to the first cut, whose
hv switches and constant-gm bias were replaced later (last sections).

Pair too slow for the planned loop gain
---------------------------------------

The planned pair (about 100 um of sg13_hv_nmos at 0.45 um) could not start the core. The loop-gain
bench, with the pair at 160 um and the gate bias at 0.92 V, gave 0.74 at band 0 code 31 and 0.95 at
band 1 code 0. The hv device at minimum length reaches only about 0.09 mS/um at the gate bias that
1.08 V of supply allows, and its transconductance lags by about 30 degrees at 10 GHz. With a lossless
bank and trim the same bench gave 0.96 at band 0 code 31, so no switch design alone could reach the
plan's 1.5. Splitting the pair into short instances (next note) and raising the gate bias to about
1.0 V at tt brought band 0 code 31 to 1.25. The common-mode capacitance added later (below) took it
back to 1.09 at tt and 0.78 at ss_cold, so band 0 did not start at ss_cold. The second cut (lv
switches, a gate bias that holds gm, a 260 um pair) gave 1.29 there, and the 280 um pair of 2.5 um
fingers gives 1.62 (last sections).

Transformer scaled to 200 pH and 0.8 nH
---------------------------------------

With 250 pH and 1.0 nH, a 160 um pair's gate load put the top of band 1 at 8.2 to 8.8 GHz, short of
the 9.55 GHz the frequency plan needs at tt. Both windings were scaled by 0.8, keeping the 1:2 ratio,
the coupling of 0.75 and the quality factors of the specification (the series resistances follow the
inductances). The primary's common-mode inductance falls to about 41 pH, so the common-mode
capacitance for 2.1 f0 grows to about 0.5 to 0.6 pF a drain. This departs from the plan's coil values
and is entered in the design review. The second cut scaled both windings again, to 122 pH and 488 pH,
for the wider pair and bank (see Start-up against the tuning range).

Buffer silent for 27 ns at ss_cold
----------------------------------

With the tail reference switched by en, band 0 code 16 at ss_cold had a running core and no output
until 28 ns after enable (a run of the startup bench). The start-up device (0.5 um by 1 um) pulled the
mirror gates, about 1.4 pF, at some 14 mV/ns, and then the tail gates charged from 20 uA. The
reference now stays on while en is low with a 4 um start-up device, en only releases the tail gates,
and their mirrors carry three times the current. The same code then reached 90% in 11.9 ns. Widening
stage 1's tail to restore its current made the common mode unstable again (mu -1.35 at ss_cold,
stability bench), so stage 1 keeps its 88 um tail and runs about 10% lower.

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

The header gate was charged through 10 kohm of rppd from an inverter with a 0.5 um by 0.5 um NMOS. At
ss_cold the gate took 7 ns to fall to 0.33 V, the centre tap was still at 0.29 V 7 ns after enable,
and band 0 code 31 needed 25 ns to reach 90% although its loop gain was 1.38 (a single-code run from
enable). The gate was then charged through 2 kohm from an inverter of 4 um and 2 um at 0.13 um, and
the same code reached 90% in 11.7 ns in the same run. The header is faster again since the start-up
with slow MOS at 85 C (below).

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

With hv switches the on-state resistance, and with it each unit's effective capacitance, followed
the gate drive at vdd: 16.6 fF/V for the bank and 24.3 fF/V for the trim at tt, 48 and 66 fF/V at
ss_cold (bank_code bench). The lv switches have about a sixth of the resistance, and the same bench
now gives 0.95 and 1.6 fF/V at tt and 3.1 and 5.2 fF/V at ss_cold. The rest comes from the gates,
which still follow the supply through their dividers.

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

lv switches in the bank and trim
--------------------------------

The hv switches held the tank Q near 7.5 at ss_cold (Ron times off capacitance 2.85 ps). sg13_lv_nmos
switches at 0.13 um give 0.46 ps, and the bank_unit bench's Q(r - 1) rose from 11.0 to 50.6 (bank) and
from 11.8 to 41.4 (trim) at ss_cold. With the off-state nodes at vref (0.8 to 0.9 V) and 1 V a side
on the secondary, a node reached about 1.5 V against gate and bulk, which a stack of two devices does
not change. A follower in each block sets the off-state level at about 0.6 V from vref, and the bench
gives at most 1.31 V on any terminal pair and -0.22 V on the lowest node. Two lv devices in series
gave a Q(r - 1) of 31 to 33 against 50 for one device with the same plates, so each unit has one.

On-state gate over 1.32 V
-------------------------

With the switch gates at vdd, the ripple on the on-state nodes (about 20 mV at 1 V a side) put Vgs
at 1.34 V at 1.32 V of supply. Each bit's gate is fed from a divider of 20 um over 640 um of rppd,
which holds it 3% under vdd. The divider's poly capacitance on the gate cut the trim unit's off-state
Q from 42 to 28, so a 40 um feed separates the tap from the gate.

Trim leakage loaded vref
------------------------

The off lv trim switches leak about 0.7 uA in all from their nodes to vss at ff_hot. Through a
480 kohm filter vref fell from 0.9 to 0.55 V. The trim takes its node level from its own follower,
and the bank_code bench reads vref at 0.899 V with every switch off.

Gate bias that holds the pair's gm
----------------------------------

The first cut's constant-gm reference set the gate bias at 0.99 V at tt and 0.97 V at ss_cold, so it
fell where gm was short. A beta multiplier built on the pair's own hv device held gm times R, not the
hv gm, and the probe's gm rose from 0.089 mS/um at ss_cold to 0.128 at ff_hot. The reference now
sets the replica's current density to a multiple of Vgs/R, because Vgs at constant gm and the rppd
sheet resistance both rise about 20% from ff_hot to ss_cold. The bias_dc bench gives 0.092, 0.091 and
0.088 mS/um at tt, ss_cold and ff_hot, at 0.917, 0.970 and 0.863 V. Its start-up first sensed the bias
node with an lv NMOS, which let go at 0.37 V with the reference under 1 uA. It now senses a copy of
the mirror current through an inverter.

Gate-bias supply sensitivity in triode
--------------------------------------

At 1.08 V the mirror devices of the reference run in triode. With 20 um mirror devices the bias_dc
bench gave a dVg/dVdd of 0.064 at ss_cold, because the two mirror outputs sat at drops that differed
by the core's drain voltage minus the bias. Wider mirror devices and a 1.35 um core device that put
that drain level with the bias brought it to 0.003 at ss_cold and under 0.001 at tt. A 1.8 um core
device latches the core at the rail. The core device is now 1.4 um (Start-up with slow MOS at 85 C).

Gate-bias filter noise
----------------------

At a 6.4 kHz filter corner the bias network put 15 nV/rtHz at 100 kHz on sct (the replica's flicker
and the filter resistor). The filter resistor was doubled (3.2 kHz at tt), and the bias_dc bench
gives 8.9 nV/rtHz at 100 kHz and 2.9 nV/rtHz at 1 MHz. The series rppd to sct is about 490 ohm, 17
times the 30 ohm that the gates' common-mode capacitance presents at 17 to 19 GHz, and its own 4kTR is
what remains at 10 MHz.

Wide single fingers in the lv PMOS model
----------------------------------------

The first buffer tail reference gave about a quarter of its intended current. A single-finger
sg13_lv_pmos of 64 um by 1 um carried 1.3 uA where the same width in eight fingers carried 68 uA.
Every wide device in the buffer now has fingers of 8 um or less.

Buffer common-mode input negative above 40 GHz
----------------------------------------------

With the common mode added to the stability bench, its mu was -1.56 near 42 GHz at tt. In common mode
stage 1 acts as an emitter follower loaded by the drain capacitance of its 352 um tail, and tank3's
common-mode inductance with the cross-coupled neutralisation closes the loop near 48 GHz. Stage 1 now
has a short, narrow tail mirrored from a device of the same length, a lower base bias resistance and
smaller neutralisation capacitors, and mu stays above 1.12 in both modes at every corner.

Buffer band edges with constant tails
-------------------------------------

With the tails held within 5% over the corners, the worst third harmonic moved to 27.5 GHz at ss_cold
and 24.25 GHz at ff_hot, because the capacitor corners move tank3's peak to 23.8, 24.7 and 25.8 GHz.
25% more current in stage 2 gave under 1 dB, and a resistor across tank3 cost first-harmonic
rejection. Tank3 was raised to 1.2 nH, which keeps more impedance away from resonance. At ss_cold the
fundamental reached the output mostly as stage-2 current on the balun primary's reactance, which left
18 to 20 dB of rejection. The balun went to 400 pH and 200 pH. A tank3 of 1.6 nH gave a tone at twice
the fundamental 8 dB under the third harmonic at ff_hot, which only an instability can give in a
symmetric circuit, and was not kept.

Start-up against the tuning range
---------------------------------

With the lv switches and the new bias, the loop gain at band 0 code 31 at ss_cold was 1.18 with a
160 um pair. Each 20 um a side added about 0.03 to 0.05 of loop gain and cut the tuning ratio, because
the pair's gate capacitance does not switch. A larger bank and a smaller transformer restore the range
at a lower loop gain. Over 16 trials of the loop-gain bench (pair 200 to 300 um, bank 1 to 1.5 times,
transformer 0.58 to 0.97 times its first-cut size) the chosen point was a 260 um pair, the bank 1.5
times larger and the transformer at 122 pH and 488 pH, which gave a loop gain of 1.29 at ss_cold
with the output range at 24.06 GHz (ff_hot) to 28.28 GHz (ss_cold) in single-code runs from enable.
Two more instances a side gave only 1.30 to 1.33 and took the range below the specification. The
pair has since become 280 um of 2.5 um fingers (Start-up with slow MOS at 85 C).

Second differential resonance above 3.2 f0
------------------------------------------

The floating drain capacitor of 360 fF brings the tank's second differential peak from 3.7 to 3.8 f0
down to 3.3 to 3.6 f0 (core_ac bench). The plan's 2.8 to 3.2 f0 needs about twice that capacitor,
which the same trials showed to take the tuning range below the specification, so start-up and range
were kept and the placement is listed as pending. The drain third harmonic over the fundamental is
still -22 to -26 dB at the band edges, against -27 to -34 dB without the capacitor.

Start-up kick not adopted
-------------------------

A 10 to 20 fF capacitor from an inverter, switched once the header or the centre tap was up, onto one
drain did not shorten start-up at ss_cold, because it gives only a few millivolts across the 3.4 pF
that the tank presents at the primary. A kick large enough to matter would load a drain with a
switched plate of low Q, so none is fitted.

Output envelope ripple at the lowest code
-----------------------------------------

With envelope windows of 0.12 ns, shorter than one fundamental period at band 0 code 31, the rf_out
envelope at ss_cold rippled by about 8% once settled, from the fundamental's own share of the output,
and the settle check failed although the drains were steady. The windows were then set to 0.27 ns,
two periods at the lowest code. That width cut the period at band 1 code 0, where 0.27 ns holds 2.5
periods of 9.24 GHz at ss_cold, and the envelope there moved from 0.139 to 0.151 V across its last
twelve windows, so the startup bench printed no worst figure. Each window now holds exactly two periods
of the frequency fitted to the drains over the last 5 ns, and the same run settles within 3% (16.3 ns
to 90%).

Power against start-up at slow-cold
-----------------------------------

The running current of the voltage-biased pair is set by its steady swing, which grows until the
pair enters triode, not by its quiescent bias. Three attempts are recorded, all from single-code runs
from enable at tt with the tune bench's window. First cut, hv switches, 160 um pair at 1.0 V: about
30 mW in all. lv switches with the floating capacitor, 160 um: 30 mW, and the same with the gate bias
lowered to 0.92 V: 27 mW, while start-up slowed from 14 to 18 ns. The second cut, a 260 um pair
with the gm-holding bias (0.917 V at tt): 36 mW. Power falls about in proportion to the pair's width
(16.6 mW at 100 um and 23.6 mW at 120 um with the first cut's bias), while the loop gain at band 0
code 31 at ss_cold falls with it (0.90 and 1.03), so 20 mW at tt leaves band 0 unable to start at
ss_cold. A current-limited header would bound the core current at every corner, and a trial with an
unswitched limit of about 11 mA ran at 23.6 mW at tt. It changes the architecture and adds the
header's flicker noise as a baseband source, so it is left for a reviewed revision, and the power row
stays pending with the best figure.

vref step not resolved in the noise bench
-----------------------------------------

A 10 mV step of vref inside the perturbation run moved the frequency by under 2 kHz in its 6 ns
window, against a spread of 100 to 300 kHz between unperturbed windows at tt, so its sensitivity was
not resolved and the bench failed. vref reaches the switch nodes through followers and per-bit
inverters that run on about 1 uA, so a step takes far longer than the window to arrive. Its
sensitivity needs two settled runs, as the pushing bench takes them, and the vref term is left out
of the estimate (signoff/pending).

Gate-bias series element above the tank noise
---------------------------------------------

The noise bench found no flicker corner in band 0 at tt, ss_cold or ff_hot. The 490 ohm rppd between the
filter and sct puts 2.8 nV/rtHz of white noise on both gates, and the common-gate sensitivity is
-0.69 to -0.90 GHz/V at every trim code and corner. Through it that noise lies above the tank's
thermal noise at every offset, 1.9 to 8.3 dB at 100 MHz in band 0 (signoff run), and it is 80% of
the non-thermal line at 1 MHz, so the non-thermal line never meets the thermal one. Band 1, with more
tank noise, has corners of 565 kHz at tt and 134 kHz at ff_hot and none at ss_cold. The phase noise at
1 MHz is -105.0 and -102.2 dBc/Hz at tt in bands 0 and 1. The common-gate sensitivity comes from the
pair's own capacitance against its bias (see Common-gate sensitivity with no common-mode null), so
the series element was made quieter. The secondary's common-mode inductance with the 30 pF filter
capacitor resonates near 3 GHz, far below 2 f0, and the core_ac bench shows a single common-mode
peak at 17.3 to 17.5 GHz with 490, 200, 100, 30 and 10 ohm (tt, band 0 and 1, trim 7). The element
is now 20 ohm (0.57 nV/rtHz), which leaves the filter's own noise, 8.5 nV/rtHz at 100 kHz and
falling as 1/f^2 above its 3.2 kHz corner, as the sct term (bias_dc at tt). At tt band 0 the sct
term fell to 26% of the non-thermal line at 1 MHz, and the pair's flicker now sets a corner of
3.3 MHz there (noise bench, with the impulse charge of the next entry).

lv switches overstressed under the real swing
---------------------------------------------

The switches were sized for 1 V a side on the secondary, as the bank_unit bench drives it. At 1.32 V
and -20 C the stress bench (tt models) gives off-state bank switches up to 1.82 V between terminals,
with their nodes at -0.53 V, and the trim up to 1.58 V, because the secondary swings further than
that. The band element and every off bank unit exceed the 1.32 V that the plan allows. A stack of
two devices with a biased mid-node, chosen again on Q(r - 1) against this swing, is the fix and is
pending. The bank_unit bench's own stress case must then be raised to the swing the stress bench
shows.

Gate bias out of headroom with slow MOS and fast resistors
----------------------------------------------------------

At the crossing corners (make crossings) the bias_dc bench gave a dVg/dVdd at 1.08 V of 0.51 at
ss_cold_bcs and 1.21 at ss_bcs, against under 0.008 at the locked corners. The reference sets the
current density from Vgs/R, which holds the gm while Vgs and the rppd sheet resistance rise together.
With slow MOS and bcs resistors only Vgs rises, so the reference runs 73 to 75 uA instead of 60 uA and
asks for a bias of 1.01 V at -20 C and 1.03 V at 27 C. Its lv mirror, whose drains sit near the bias,
is left with under 0.1 V at 1.08 V and holds the bias only from 1.10 V (ss_cold_bcs) and 1.14 V
(ss_bcs) upwards. Below that the bias follows the supply, and at 1.08 V it is 0.997 and 0.990 V,
above the plan's 0.98 V. The pair's gm and the loop gain rise there, so the core still starts, but
through 3 K_cg this slope alone would push the output by about 1.2 GHz/V at ss_cold_bcs. The fix
belongs to the reference (more drop for the mirror at 1.08 V, or a current that does not grow with
bcs resistors), and it is pending with the drawn core, which holds the bias cell.

Buffer low band edge at fast-hot and 1.08 V
-------------------------------------------

At ff_hot_1v08 the buffer_drive bench gave -13.5 dBm at 8.08 GHz, against -11.8 dBm at ff_hot and
-6.5 dBm at tt. Two effects add. The bcs capacitors and the fast npn tune tank3 high, so the low edge
is the weakest point at ff_hot already. At 1.08 V the emitters of both stages sit about 0.25 V lower
(0.37 to 0.40 V), and through their output conductance the tails carry 1.26 and 2.62 mA instead of
1.50 and 3.09 mA (tail currents probed in a copy of the bench), while the reference current moves by
under 4%. No small change mends it. More tail current adds to the power row, which is missed at tt
already, a wider stage 1 tail made the common mode unstable before (see Buffer silent for 27 ns at
ss_cold), and a lower tank3 would cost the high edge at ss_cold (-10.8 dBm). The bench drives the
buffer with a third harmonic 34 dB under the fundamental, against 22 to 26 dB from the core, and the
tune bench reads -8.5 dBm at ff_hot where this bench reads -11.8 dBm. The output row may therefore
hold at ff_hot_1v08, but the tune bench cannot run there until the trim table has a code for that
corner. The row is pending. Since stage 1's tank was tuned higher (see First-harmonic rejection at
the top of band 1), the same bench gives -15.8 dBm there.

Planted fault read as a crash
-----------------------------

With the secondary dotted the wrong way the core does not run, and the function bench first exited
with an error. The signoff run counted that as an error rather than as the row failing, so the fault
was not caught. The bench now prints no figure for a core that is not running and exits cleanly, and
in the fault's run function_tt fails for its missing value.

Readers accepted cut and noisy output
-------------------------------------

A wrdata table cut inside the last number of its last row still read, with 5.51 V where
5.5110835199e-01 had been written, because the row kept all its columns. A value beyond the float
range (1e999) read as infinite, and a byte that is not UTF-8 stopped the reader with Python's
decoding error instead of a read error naming the file and line. The readers now refuse such a byte,
such a value and a file that does not end with a newline (ngspice ends every line it writes), and
name a repeated time as repeated. In the test suite, noise of 0.5% of the amplitude on a sine
sampled about 1024 times a period added 11 crossings to 59 and moved the fitted frequency by 18%
without an error. A rising crossing now counts only after the signal has fallen 5% of its
peak-to-peak swing below zero, and the period fit refuses any interval between its crossings outside
0.5 to 1.5 fitted periods, because a missed or added crossing would otherwise shift the figure
unnoticed. The same noisy sine then gives its frequency to within 1.1 ppm.

Buffer reference kicked at enable
---------------------------------

The tail reference stays on while en is low, but its mirror outputs were pulled to ground by the
off switches, so at enable both 192 um mirror drains rose by 0.3 to 0.4 V and their overlap
capacitance lifted the mirror gates by about 16 mV. The reference runs on about 6 uA and took about
100 ns to recover, so the tail currents were some 20% low for the first 30 ns and the output was
still growing when tune, function and noise measured it (a buffer-only run at ss_cold: rf_out 0.135 V
peak-to-peak at 15 ns, 0.223 V at 80 ns, bias2 0.414 V at 15 ns against 0.439 V settled). Each
mirror output is now steered by a pair of transmission gates between its tail diode and an equal
dummy diode, so its drain keeps its voltage at enable. In the macro at ss_cold, band 0 code 31, the
mirror gates settle within 12 ns of enable and the output within 1% by 20 ns, and the worst third
harmonic of the tune bench rose from -10.4 to -7.8 dBm. The switches' drops moved the operating point
enough to bring the common-mode reflection at 48 GHz to 1.001 at ss_cold (mu -1.32, stability
bench), so the base bias resistors were shortened from 1.7 um to 1.5 um, which gives 1.128 again.
The buffer now draws its two mirror currents, about 0.15 mA, while en is low.

Steady-state benches started from a kick
----------------------------------------

Tune, pushing and noise measure a settled oscillation, so they start the tank from a fixed
differential current pulse (1 pC in 60 ps, 1 ns after enable) instead of the seeded noise, which
leaves the start-up to function, startup and stress. At ss_cold the drains are then steady within
12 ns at band 0 code 31, against about 24 ns from noise, and the tune bench gave the same output
frequencies at every code (22.73 to 28.27 GHz) for 359 s of cpu against 735 s. A pulse of 3 pC did
not settle sooner, because the first nanoseconds are set by the header and the feed coil, not by
the tank's amplitude. The noise bench now reads each pair side from one step of both gates together
and one in opposite directions (k1 + k2 and k1 - k2) instead of a step of each side alone, which
saves two windows a band. At tt this gave k1 and k2 of -347 and -350 MHz/V in band 0, against -347
and -348 MHz/V from the side steps. A balanced pair leaves the opposite step under the resolution of
the unperturbed windows, and the difference is then taken at that resolution, which can only raise
the pair's term.

Common-gate sensitivity with no common-mode null
------------------------------------------------

The trim search found no sign change and no interior minimum, so make cm-sweep moved the common-mode
resonance beyond the trim range with capacitance added to each drain (-400 to +600 fF, tt, each
band's centre code and table trim, runs/cm_sweep/tt.csv). Over f_cm/f0 from 2.78 to 1.77 in band 0
and 2.87 to 1.73 in band 1, the common-gate sensitivity fell from -759 to -580 MHz/V and from -853
to -659 MHz/V, without a sign change or a minimum. A 60 mV higher gate bias lowered it by 10% to 13%
at the same f_cm/f0. The common-mode tank therefore sets under a quarter of the sensitivity, and the
rest follows the pair's own capacitance against its gate bias, which no placement of the
common-mode resonance removes. The trim table keeps the nearer end that the search names, and the
bias noise at sct has to be reduced at its source (pending).

Thermal line high from small impulses
-------------------------------------

The thermal line of the noise bench depended on when its impulses were given. With 5 fC impulses
band 0 at tt gave 3.8 dB of non-thermal excess at 1 MHz when they started 26 ns after enable and 4.7
dB at 18 ns. Each shift is read from ten crossings against a fitted line, and its timing error has
a fixed size, so it adds to the measured impulse-sensitivity function as 1/q^2. With 20 fC the two
starts agreed within 0.14 dB (9.0 and 9.2 dB), and 50 fC gave 9.7 dB, as a fixed error predicts
(about 0.1 dB left). The bench now uses 50 fC, about 2% of the tank's charge, and reads each run's
shifts against its own line fitted just before the first impulse. Every phase-noise figure before
this change had a thermal line about 5 dB too high, so its flicker corners were too low and its noise
at 1 MHz too high by about that much.

First-harmonic rejection at the top of band 1
---------------------------------------------

The trim table, once its search checked the resolution between neighbours, moved band 1 at ss_cold
from trim 0 to 7. That lowered band 1 code 0 from 28.25 to 27.73 GHz and its third harmonic by 1.2 dB,
and the first-harmonic rejection there fell to 19.77 dB (tune, ss_cold). At that code the fundamental
reaches rf_out at -28 dBm, 9 dB more than at band 1's centre code, because stage 1 switches hard on a
drain swing of 1.0 V differential and tank3 passes more of the fundamental as it rises. More stage-1
current and a smaller input divider raised the fundamental with the third harmonic in the buffer_drive
bench and gained nothing. The stage-1 tank capacitor went from 3.58 to 3.4 um a side, which raised the
third harmonic at band 1 code 0 to -7.59 dBm and the rejection to 20.79 dB (tune, ss_cold). At 3.3 um
the rejection was 21.5 dB, but the buffer_drive bench lost a further 0.9 dB at 8.08 GHz at ff_hot and
1.08 V, where it is short already (-15.8 dBm at 3.4 um, -14.2 dBm at 3.58 um).

Trim ranking below the measurement's repeatability
--------------------------------------------------

After stage 1's tank change the noise bench at tt stopped at its neighbour check in band 0, where trim
6 read -730.7 MHz/V against -732.3 MHz/V at the table's 7, with a resolution of 1.15 MHz/V from the
unperturbed windows and a second reading of 7 (-732.1 MHz/V). make trim was run again at all three
corners on the same circuit. Its searches named the same codes as the table in five of the six rows,
and at tt band 1 its two end codes read -814.4 and -814.5 MHz/V. Its readings also show how far a
trim step scatters the sensitivity: code 4, where all three bits change, read 15 to 20 MHz/V off its
neighbours in band 0 and 40 to 110 MHz/V off in band 1, and code 7 at tt read -729.6 MHz/V in the
search run against -732.3 MHz/V in the noise run. Adjacent codes are therefore not ranked to 1 MHz/V
by either bench, and a neighbour that wins by 1.6 MHz/V says nothing about the table. How a code
step leaves the core unsettled has not been found. The off switches' node feeds, which hang from a
follower with a 1 uA sink, are the first suspect. The check is kept as it is, and the missing tt
figures are pending with the trim search. The trim_fcm step of this make trim run failed for a netlist change made
while it ran, so the table was not rewritten.

MIM plates over the kit's area limit
-------------------------------------

The kit's DRC deck allows at most 5625 um2 of MIM per device, so the 141 um gate-bias filter
capacitor and the 82 um switch-node reference capacitor failed as drawn. The layout draws them as
four and two equal squares in parallel, whose areas LVS adds up. The schematic keeps one device each.

Single-segment resistors shorted their own ends
------------------------------------------------

The first layout matched 42 nets against 132. A resistor of one segment had both ends at the same x,
so the Metal2 riser from its bottom end ran through the via of its top end. The bottom end now leaves
on Metal1 to the left of the segment before it rises.

Minimum metal area at lone vias
-------------------------------

Gate contacts, short source and drain strips and the Metal2-to-Metal5 stacks at the MIM plates left
via pads under the minimum area of Metal1 (0.09 um2), Metal3 and Metal4 (0.144 um2). Each such via
gets a pad of its own.

Latch-up distance in the PMOS row
---------------------------------

The 40 um fingers of the gate-bias mirror put the middle of their active more than 20 um from a tap
line below the row (LU.a). A 1 um well tie now stands beside every PMOS, as tall as its fingers.

Tap line short of the row
-------------------------

With the source strips dropped to the tap line, the last dummy of the trim row lay beyond the end of
the line, so its strips were left open and LVS found seven extra nets. The tap line now runs to the
end of its row.

Drain wiring over the budget
----------------------------

The first routing raised every source strip to the channels, next to the drain risers, and ran the RF
nets to trunks at the far right. The drain capacitance came out at 917 fF extracted against 789 fF
in the schematic at tt. Dropping the supply strips to the tap lines, moving the RF trunks next to the
pair with empty tracks beside them, and putting the band element at the end of its row brought it to
880 fF. The gates' wiring stays near 190 fF a side.

Band element nodes coupled by their risers
------------------------------------------

With the core extracted, core_ac put band 1 at trim 0 only 2% above band 0 (7.51 against 7.36 GHz,
where the schematic gives 8.82 and 8.14 GHz). The band switch's 128 source and drain strips each rose
to the channel, alternating, and coupled its two nodes by 489 fF, so the element hardly turned off.
Wide switches between two signal nodes now join their sources on a Metal1 bar below the fingers with
one riser, which leaves 89 fF between the nodes. Band 1 then rose to 7.65 GHz, still only 4% above
band 0, because both nodes ran to trunks and to their feeds in the resistor rows and carried about
300 fF of wiring each. The two 180 um feeds now stand beside the element in the band row, in
segments of 18 um, and each node carries 91 and 74 fF.

Planted layout fault caught by a missing label
----------------------------------------------

With the decap's bottom plate drawn to vss, the ret port had no terminal left in any row, so the
layout lost its trunk and label and LVS failed on the missing port instead of on the plate. Every
port now gets its trunk and label, and LVS names the plate on the wrong net.

Planted dotting fault after the core became a cell
--------------------------------------------------

Once pair, bank, trim, decap and the floating capacitor moved into the core cell, the patch of the
planted dotting fault no longer applied to lo_core, and the signoff run reported the fault as an
error instead of a catch. The patch now swaps the transformer's gate ends in the new lo_core. On a
patched copy the function bench at tt prints no output power, so function_tt fails as it must
(signoff sim on the copy; the whole fault group has not been rerun since).

Impulses short of their charge
------------------------------

The noise bench's charge impulses were trapezoids with 0.1 ps edges and a plateau at the charge over
the 1 ps width, so each carried 45 fC while the impulse-sensitivity function was divided by 50 fC.
The function read 10% low and the thermal line 0.92 dB low in every noise figure made before the
model bench took over the impulse run, which is where the missing area was found. The plateau is
now the charge over the width less one edge, and a test integrates the PWL of one and of two
pulses. Recorded figures made before the fix say so where they are kept.

Timestep too small at an impulse
--------------------------------

The model bench's first impulse run at tt, band 1, stopped at 40.6 ns, at the tenth impulse, with
"timestep too small" in the buffer's first-stage npn. The same deck with the impulse train moved by
0.3 ps completed, and so did the deck with the corrected pulse amplitude, so the stop is taken to be
the step control meeting a 0.1 ps edge of 50 mA at an unlucky instant. Nothing in the circuit was
changed for it. The bench still fails the run if it happens again, because a retry at shifted times
would sample the impulse-sensitivity function at other phases.

Bank code lost to a loop variable
---------------------------------

When the noise bench learnt to measure other bank codes, the perturbation run took the code as an
argument, but its loop over the neighbouring trim codes reused the name. Every run with neighbours
then rendered its deck at the last neighbour's value as the bank code: the nominal noise runs of a
clean-clone CI run measured band 0 and band 1 at code 6 instead of 16, and the tap sweep's trim
searches ran at code 7. The edge-code runs and the mismatch samples have no neighbours and were not
affected. The loop variable is renamed, and a test checks the code that reaches the deck with and
without neighbours.

Simulator traps
---------------

A source given only as a PWL is 0 V at the operating point of .ac and .noise, so such sources carry
a dc value as well. In a control-section define an argument named c is read as the speed of light.
In a control-section let, ">" is read as output redirection, so comparisons use gt. A noise analysis
of one point makes onoise_spectrum a scalar that cannot be indexed. Gmin-stepping notes go to
stderr and can split a line echoed between analyses when both streams share one log (the model's
cells deck lost a figure that way at ss_cold), so decks keep their figures in vectors and echo them
after the last analysis.

Restarted runs knocked off their state
--------------------------------------

The noise runs restart from a settled core with .ic on every circuit node, ic= on every coil and
uic. At tt, band 0, code 16, a run restarted that way at 13 ns ran at 9.22 GHz against 8.19 GHz for
the uninterrupted run over the same span, because the OSDI devices (PSP and the r3_cmc resistors)
begin a uic run with their charges and internal nodes at zero: the pins, the bank's gate feeds and
the gate-bias reference were pulled towards 0 V in the first femtoseconds, and the reference's loop
took nanoseconds to recover. .ic cannot name those internal nodes (ngspice ignores them as
non-existent). Holding every circuit node at its saved value for 0.5 ps left 15 MHz of error, and
holding it along its saved trajectory for 30 ps left 257 kHz and for 60 ps 19 kHz, so a slow
internal state with a time constant of about 12 ps remained. The restart now holds each node along
its saved trajectory (a PWL source on a 1 ps grid) through a conductance that falls linearly from
100 S to zero over 120 ps. That restarted run matched the uninterrupted one to 0.5 and 3.6 kHz from
states 0.5 ns apart and to within 0.005 ps in phase, at 12% more cpu than an unheld restart. A
voltage-controlled switch released abruptly at the end of the hold left 7 kHz.

Gate step settling in a restart
-------------------------------

After a 10 mV step of both gates, the amplitude moves to its new value within about 1.5 ns. In a
restart at tt, band 0, the common-gate sensitivity fitted over 50 crossings from 2 ns after the step
was -756.9 MHz/V against -757.4 MHz/V from 6 ns after it, and 10-crossing windows were within 0.3%
of the final value from 1.5 ns on. The perturbed restarts therefore fit their 50 crossings from 2 ns
after the step, where the settled-run method of the second cut waited 6 ns between windows.

Simulation cost of the bank units and the pair
----------------------------------------------

With the 31 bank units each carrying two node feeds and a switch, and the pair as 26 instances a
side, 8 ns of the function bench's deck at tt took 33.7 s of analysis, about 4.2 s a nanosecond.
The pair as one kit instance a side with m=26 took 19.3 s, and the bank as one element a bit on top
of it 12.5 s (run alone, one ngspice at a time). Replacing every rppd with a plain resistor on the
m=26 circuit gave 12.3 s, so the unit feeds, each an OSDI resistor with internal nodes, carried
nearly all of the bank's cost. The bank is now one element a bit, each the unit's plates, switch and
feeds n times over, and the function bench at tt gives -5.35 dBm and 24.47 and 26.60 GHz at the band
centres against -5.39 dBm and 26.52 GHz in band 1 before.

Trim table by the common-mode resonance
---------------------------------------

The common-gate sensitivity keeps one sign and no interior minimum over the trim range at every
corner, so the trim search by sensitivity always named an end code. make trim now names the code
whose f_cm/f0 from the trim_fcm deck lies nearest 2.1, as the specification's technique places the
common-mode resonance. Band 0 keeps code 7 at every corner (f_cm/f0 2.15, 2.11 and 2.20 at tt,
ss_cold and ff_hot), and band 1 takes 3, 2 and 5 (2.10, 2.08 and 2.10) where the search had named 7,
7 and 0.

Restart check
-------------

Before the noise bench relied on restarts, the noise bench's --restart-check mode settled each
band's centre code at tt with the trim table's code, restarted an unperturbed run from the saved
state, and compared its frequency over 50 crossings with an uninterrupted settle over the same
span (schematic, signoff sim at tt). Band 0 ran 0.46 kHz low and band 1 0.71 kHz high, against
spreads of 1.84 and 5.03 kHz between the runs restarted from states a and b, so a restart moves the
frequency by less than the spread that the ten-times rule judges.

Maximum step of the noise runs
------------------------------

Every restart runs at a fixed maximum step of 1 ps with gear integration. The noise bench first
runs lossless LC tanks at 8.5 and 25.5 GHz, with their capacitors 0.1% up and down, at 0.5, 1, 1.5
and 2 ps, and takes the largest step whose df/dC at f0 lies within 1% of the closed form and whose
frequency at 3 f0 lies within 1%. At 1 ps the errors were -0.28% and -0.83%, at 1.5 ps -0.63% and
-1.79%, so 1 ps is the step. Gear's error falls as the square of the step, and the integration
damps the 25.5 GHz tank to 38% of its amplitude in 6.5 ns at 1 ps, which the oscillator's
nonlinearity restores in the macro.

Impulse spacing
---------------

The thermal estimate's 16 impulses follow each other 2.5 ns apart, with each shift read over 10
crossings from 1.2 ns after its impulse. Read again from a restarted impulse run of the noise bench
at tt, shifts taken over 6 crossings from 0.8 ns after each impulse kept the rms of the
impulse-sensitivity function within 0.4% in both bands, so the impulses were brought 1.6 ns apart.
A run with that spacing, restarted from the same settled state as one at 2.5 ns (tt, band 1, code
16, trim 3), then read an rms 11% lower and a thermal line 1.1 dB lower at 1 MHz (-114.6 against
-113.5 dBc/Hz at the output): an impulse's disturbance still moves the next one's shift when they
come that close, which the second reading of a widely spaced run could not show. The spacing is
back at 2.5 ns, and the noise tables were made again with it. The impulse edges are 0.2 ps, because
a 0.1 ps edge of the 50 mA pulse stopped one run with timestep too small in the buffer's
first-stage npn at ff_hot, band 1, code 16.

Tone at rf_out with band 1 at trim 7
------------------------------------

With band 1 at trim 7, the trim table's code before it was chosen by f_cm/f0, band 1 code 0 at
ss_cold grew a 22.6 GHz tone at rf_out from about 22 ns, by about 1.45 times a nanosecond, while the
drains carried none of it, so the startup bench failed with an envelope that did not settle. At the
table's trim 2 the tone is absent and the bench passes. The tone lies near 2.5 f0, between the
common-mode resonance and the third harmonic, so it is taken to be the buffer's common-mode loop
closing through the core's common-mode tank at a trim that puts that tank lower; the stability bench,
whose mu stays above 1.12, drives the buffer from a fixed model of that impedance. It is not mended
here and stands in signoff/pending (buffer-tone).

Failed logs that still read
---------------------------

pnoise.read_log took figures from logs that ended in "Timestep too small", "operating point could
not be found" or a fatal error, which the benches' own log check refused. Both now use one list of
failure patterns in pnoise, with the operating-point message added, and read_log names the line of
the failure. A log whose singular matrix was recovered by gmin or source stepping still reads.

Model amplitude from a shorter settle
-------------------------------------

The model bench now takes the output amplitude of its model from the band-centre settles, 15 ns from
enable with a kick, instead of from the tail of a 32 ns run from enable. rf_out is still rising
there, and the amplitude read 4 to 5% lower (0.1625 against 0.1708 V at tt, 0.1509 against 0.1579 V
at ss_cold, 0.1520 against 0.1627 V at ff_hot, model bench runs). No row judges the model's
amplitude, and its frequency, which model_frequency judges, moved by 0.002 points or less with the
new method.

Start-up with slow MOS at 85 C
------------------------------

With slow MOS, wcs passives and npn at 1.08 V and 85 C (ss_hot_1v08), band 0 code 31 at trim 7 had
not reached 90% 60 ns after enable. The pair's gm falls with mobility at 85 C, and the reference,
which holds gm only where slow MOS is cold and fast MOS hot, gave 0.995 V there, where its mirror
is already out of drop. The probe read 0.077 mS/um against 0.091 at ss_cold. The core_growth bench
read 0.136 per ns (-1.36 mS at the drains) against 0.577 at ss_cold, and the same fault appeared
more mildly at tt_hot_1v08 (0.437 per ns, 20.4 ns) and ff_wcs (0.416 per ns, 20.8 ns). No bench
ran slow MOS at 85 C.

Each trial below is on the schematic at ss_hot_1v08, growth from core_growth, start-up from a
single-code run from enable with the startup bench's deck and seed.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - trial
     - result
   * - gate bias raised by an ideal 30, 50 and 70 mV
     - 0.30, 0.41 and 0.51 per ns; 70 mV would put the bias at 1.065 V from 1.08 V
   * - bias mirror's second device 1.5 um instead of 1.35 um
     - bias 1.013 V, but dVg/dVdd 1.10 there and -0.048 at ss_cold
   * - bank switches three times wider, or the band switch alone
     - 0.37 or 0.22 per ns, with band 1 code 0 4.4% lower for the band switch alone
   * - buffer removed, or an ideal 1 pC differential kick at 2 ns
     - 0.21 per ns, or 19.95 ns
   * - 1, 3, 4, 5, 6, 8 and 10 fingers of the 10 um instances instead of 2
     - -0.17, 0.26, 0.30, 0.28, 0.26, 0.23 and 0.21 per ns; at 4 fingers gm is 4.7% higher at the
       same bias and f0 0.4% higher
   * - 4 fingers with 28, 30 and 32 instances a side (32 with the floating capacitor at 0.8 times)
     - 0.42, 0.54 and 0.64 per ns, with band 1 code 0 at ss_cold 0.7%, 2.2% and 2.4% lower
   * - 30 instances
     - 20.8 ns, the top of band 1 at 27.62 GHz at ss_cold, 40.6 mW at tt, and a 29.4 GHz tone 10 dB
       under the third harmonic at rf_out at tt, which the drains do not carry
   * - header fully on 0.6 ns after enable instead of 2 ns, with 30, 29 and 28 instances
     - 17.0, 18.8 and 20.8 ns; 29 instances brought a 30.5 GHz tone 11.5 dB under the third
       harmonic at ff_hot
   * - 28 instances, the 0.6 ns header and the mirror's second device at 1.4 um
     - bias 1.0015 V, 0.46 per ns, 19.48 ns, but an npn Vce of 1.501 V at ff_hot with 1.32 V and
       -20 C in the start-up overshoot (stress bench), against 1.5 V
   * - the same with the header fully on 1 to 1.5 ns after enable, or with the former header
     - 20.81 ns and an npn Vce of 1.486 V, or 24.27 ns and 1.455 V
   * - the seeded noise held to 12 ns instead of 4 ns, 0.6 ns header or former header
     - 20.55 or 21.34 ns, so the noise's draw moves the figure by about 1 ns

The design keeps 280 um a side in 10 um instances of four 2.5 um fingers, the header gate fed
through 1 kohm of 0.5 um by 2 um from an inverter of 8 um and 4 um, and the mirror's second device at
1.4 um. signoff/hot.toml gives band 0 code 31 20.81 ns at ss_hot_1v08, 14.08 ns at ss_hot_1v32 and
12.19 ns at tt_hot_1v08, so the row at ss_hot_1v08 stays pending with the growth row there (0.461 per
ns). A header that needs 2 ns leaves the pair idle through most of the seeded noise, which the bench
holds from 1 to 4 ns after enable, while a header on within 0.6 ns raises the start-up overshoot
that the buffer's npn sees at ff with 1.32 V and -20 C. The pair's width is bounded by the buffer's
tone near 30 GHz and by the top of band 1 at ss_cold, and the gate bias at slow MOS, 85 C and 1.08 V
by the supply. The regulated drain feed of the plan, which sets the swing at every corner, is what
would let a wider pair and a faster feed through without the stress and the tone.

The growth row of the crossing corners asks for 0.5 per ns. Every single-code run from enable at
0.5 per ns or more reached 90% within 20 ns (18.3 ns at 0.577 per ns at ss_cold with the former
pair), and the runs at 0.42 to 0.46 per ns took 19.5 to 20.8 ns, the 19.5 ns with the 0.6 ns
header alone.
