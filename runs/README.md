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
low, so their flicker corners read high and their phase
noise at 1 MHz reads a little low. The edge codes keep the trim table's code of their band and are
not checked against neighbouring trim codes. The tap sweep searches the trim at each tap return and
takes its figures at the searched code. The model tables were made after the fix.
