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

The noise-edge and tap-sweep tables were made with the noise bench as it stood before the
impulse-charge fix (design notes, Impulses short of their charge). Their thermal line reads 0.92 dB
low, so their flicker corners read high and their phase noise at 1 MHz reads a little low. The edge codes keep the trim table's code of their band and are
not checked against neighbouring trim codes. The tap sweep searches the trim at each tap return and
takes its figures at the searched code. The tap sweep's trim searches also ran at bank code 7 instead of 16 (design notes, Bank code lost to
a loop variable), so its trim and bracketed columns are not the centre code's, while its noise
figures were taken at code 16 with the trim so found. The model tables were made after the impulse fix, and the model bench runs no trim neighbours.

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
in each corner because the machine was shared, with `cal/cm_trim.csv` as committed. The three
corners took 89 minutes of wall time and 14,500 s of simulator cpu, and every code ran. The
common-gate sensitivity grows in magnitude towards code 0 (the highest frequency) in every band and
corner, from -661 to -1003 MHz/V, and the noise at 1 MHz degrades with it, from -111.4 to
-106.1 dBc/Hz. The flicker corner lies at 1.3 to 5.8 MHz.

## Tap return sweep

`tap_sweep/tt.csv` is made by `make tap-sweep`, which runs `python benches/tap_table.py`. That script
starts one
`signoff sim signoff/lo.toml noise --corner tt -D noise_mode=--tap=PH --samples 0 --out build/tap_sweep/PHph`
for each tap return of 20, 30, 50, 100, 200 and 400 pH, at most four at once. The value is set as
`ltap` on the one instance of lo_top, lo_core or tap_return in each rendered deck, so the product's
30 pH in `spice/` is left as it is. For each value the bench runs the trim search of `make trim` in
both bands, then the noise estimate at the centre code with the chosen trim code, which gives the
common-gate sensitivity K_cg, the flicker corner and the noise at 1 MHz. The chosen code is not
checked against its neighbours again. The bracketed column says how the search chose: a sign change of
K_cg between trim codes 0 and 7, an interior minimum of its fitted magnitude, or the nearer end where
neither holds.

f_cm/f0 at the chosen codes comes from a second, short run
(`-D noise_mode=--fcm=PH:T0,T1 --out build/tap_sweep/PHph_fcm`). It widens the common-mode window of
`benches/trim_fcm.sp` from 12 to 26 GHz to 3 to 26 GHz, because at 100 pH and above the resonance
falls below 12 GHz, and a peak at either end of the window fails instead of giving that end's
frequency. At 400 pH the common-mode resonance lies below the fundamental. Tap returns given as
arguments are run again and the rows of the others are kept. With `--recorded` only the f_cm/f0 run
is repeated, from the trim codes in the runs already in `build/tap_sweep`.

Across the four tap returns that ran, f_cm/f0 moves from 2.44 to 0.79 while K_cg stays within
-681 to -731 MHz/V in band 0 and -768 to -814 MHz/V in band 1. The search finds no sign change at any
of them, and the flicker corner stays at 2.6 to 4.0 MHz, so the common-mode tank does not set the
common-gate sensitivity in this core.

The recorded rows come from the runs below, one tap return at a time with both bands at once, on a
shared machine. The rows at 50 and 200 pH hold no figures, because those runs did not fit in the
machine time given to the sweep (each costs about 47 minutes and 5,000 s of simulator cpu). Their
status names the missing log.

| run | tap return | wall | simulator cpu |
|---|---|---|---|
| `python benches/tap_table.py --jobs 1 30 400 100` | 30 pH | 46 min | 5,164 s |
| | 400 pH | 47 min | 5,105 s |
| | 100 pH | 40 min | 4,558 s |
| `python benches/tap_table.py --jobs 1 20` | 20 pH | 38 min | 4,529 s |
| `python benches/tap_table.py --recorded 20 30 50 100 200 400` | f_cm/f0 at the four run | 12 s | about 25 s |
