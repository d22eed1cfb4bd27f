# Recorded runs

Each folder below holds the small tables of one make target, each table naming its generator in its
first line. Every figure is a schematic figure (the core's schematic with estimated wire loads, the
lumped coils and the schematic buffer). Failed points are rows with their reason, never dropped.

| folder | made by | contents |
|---|---|---|
| model/ | `make model-table` (benches/model_table.py, one `signoff sim signoff/lo.toml model --corner C` a corner) | model output frequency at every band and code, with the transistors' at codes 0, 16 and 31 |
| noise_edges/ | `make noise-edges` (benches/noise_edges_table.py, `signoff sim signoff/lo.toml noise --corner C -D noise_mode=--edges`) | phase-noise estimate at codes 0, 16 and 31 of both bands with the trim table's code, and its lines at four offsets a decade |
| tap_sweep/ | `make tap-sweep` (benches/tap_table.py, `-D noise_mode=--tap=PH` at tt) | trim search, f_cm/f0, K_cg, flicker corner and phase noise at 1 MHz against the tap return |
| cm_sweep/ | `make cm-sweep` | K_cg against f_cm/f0 beyond the trim range |
| crossings/ | `make crossings` | block benches at the corners between the locked ones (its own README) |

The noise-edge, tap-sweep and common-mode sweep tables were made with the noise bench that restarts
its short runs from each band's settled core (design notes, Restarted runs knocked off their state),
on the bank of one element a bit and the former pair of 260 um a side in 5 um fingers as one kit
instance a side, with the trim table by f_cm/f0 of that pair. They have not been made again for the
280 um pair in 2.5 um fingers; the model and crossings tables have. The edge
codes keep the trim table's code of their band and are not compared with neighbouring trim codes.
The tap sweep takes at each tap return the code whose f_cm/f0 lies nearest 2.1, and its figures at
that code. The model tables come from the model bench on settled and kicked runs.

Every phase-noise figure is an estimate, because ngspice has no periodic noise analysis and its devices are
silent in transient. Device densities from .noise are combined with frequency sensitivities and a
16-phase impulse-sensitivity function from transient runs (`pnoise/`, `benches/noise.py`), and the
output figures lie 9.5 dB above the fundamental's.

## Noise at the edge codes

`noise_edges/CORNER.csv` is made by `make noise-edges`, which runs
`python benches/noise_edges_table.py tt ss_cold ff_hot`. That script starts one
`signoff sim signoff/lo.toml noise --corner CORNER -D noise_mode=--edges --samples 0 --out build/noise_edges/CORNER`
for each corner, all three at once. The bench measures codes 0, 16 and 31 of both bands with the trim
code that `cal/cm_trim.csv` gives for the corner and band, two codes at a time. Each code is measured
as the noise bench measures a band centre, except that its trim code is not checked against the
neighbouring trim codes. The table holds one trim code a band, so no edge code is trim-checked. A code
that fails is still a row, with the reason in the status column.

`noise_edges/curves_CORNER.csv` holds the thermal, non-thermal and total lines of each code at the
output, 4 points a decade from 1 kHz to 100 MHz, for the datasheet's phase-noise plot. Below about
3 kHz the non-thermal line comes within a few dB of 0 dBc/Hz, where the small-angle assumption behind
the estimate no longer holds.

The recorded tables come from `python benches/noise_edges_table.py --workers 1`, one code at a time
in each corner, with `cal/cm_trim.csv` as committed, on a machine shared with the tap sweep. The
three corners took about 23 minutes of wall time. The common-gate sensitivity grows in magnitude
towards code 0 (the highest frequency) in every band and corner, from -666 to -1100 MHz/V, and the
noise at 1 MHz degrades with it, from -110.9 to -106.5 dBc/Hz. The flicker corner lies at 1.7 to
11.8 MHz, highest at ss_cold in band 1, whose trim code 2 puts f_cm/f0 at 2.08 and K_cg at
-979 MHz/V at the centre code.

## Tap return sweep

`tap_sweep/tt.csv` is made by `make tap-sweep`, which runs `python benches/tap_table.py`. That script
starts one
`signoff sim signoff/lo.toml noise --corner tt -D noise_mode=--tap=PH --samples 0 --out build/tap_sweep/PHph`
for each tap return of 20, 30, 50, 100, 200 and 400 pH, at most four at once. The value is set as
`ltap` on the one instance of lo_top, lo_core or tap_return in each rendered deck, so the product's
30 pH in `spice/` is left as it is. For each value the bench takes, in
both bands, the trim code whose f_cm/f0 lies nearest 2.1 from the trim_fcm deck with the widened
window below, then the noise estimate at the centre code with that code, which gives the
common-gate sensitivity K_cg, the flicker corner and the noise at 1 MHz. The chosen code is not
compared with its neighbours. The bracketed column says f_cm nearest 2.1 f0 for every row.

f_cm/f0 at the chosen codes comes from a second, short run
(`-D noise_mode=--fcm=PH:T0,T1 --out build/tap_sweep/PHph_fcm`). It widens the common-mode window of
`benches/trim_fcm.sp` from 12 to 26 GHz to 3 to 26 GHz, because at 100 pH and above the resonance
falls below 12 GHz, and a peak at either end of the window fails instead of giving that end's
frequency. At 400 pH the common-mode resonance lies below the fundamental. Tap returns given as
arguments are run again and the rows of the others are kept. With `--recorded` only the f_cm/f0 run
is repeated, from the trim codes in the runs already in `build/tap_sweep`.

Across the six tap returns, f_cm/f0 at the chosen code moves from 2.38 to 0.95 in band 0 and from
2.20 to 0.87 in band 1, while K_cg stays within -716 to -794 MHz/V in band 0 and -812 to -859 MHz/V
in band 1, and the flicker corner stays at 2.3 to 3.4 MHz. The common-mode tank does not set the
common-gate sensitivity in this core. The rows come from `python benches/tap_table.py --jobs 2`, two
tap returns at a time with both bands at once, on a machine shared with the edge-code runs, in
about 23 minutes of wall time.
