# pohtriplelo

A 24.25 to 27.5 GHz local-oscillator macro in IHP SG13G2 for a 5G millimetre-wave transceiver. A
class-F23 oscillator runs at 8.08 to 9.17 GHz on a 1:2 transformer whose primary centre tap returns to
the pair's sources through an embedded decoupling capacitor and a 30 pH tap return. That common-mode
tank sits just above twice the fundamental and keeps the flicker phase-noise corner low, and a
floating capacitor between the drains pulls the transformer's second differential resonance towards
three times the fundamental. A two-stage neutralised npn13G2 buffer tuned at the third harmonic
drives 50 ohm through a balun.

```
   vdd ─[header]─ feed 1 nH ─ pct ─────────┐ primary centre tap
                              │            │
                           [decap]   ┌─ dp ══╗╔══ gp ─┬──────┐
                              │ ret  │ [cdm] ║║       │      ├─[pair 280 um]─ vss (sources)
                         30 pH return├─ dn ══╝╚══ gn ─┼──────┘
                              │      │ 122 pH : 488 pH   ├─[bank 5b + band]─ code[4:0], band
                             vss     │         sct ─ 20 ohm ─ RC filter  ─ [bias] ─ vref
   trim[2:0] ─────────[trim]─────────┤
                                     └─ dp, dn ─[buffer]─ tank3 ─ balun ═ rf_out 50 ohm
```

Every block is a hand-written SPICE subcircuit in `spice/` on the kit's devices; the coils are
lumped models in `coils/`, because the kit has no inductor model. The bank and trim switch with
sg13_lv_nmos devices, and the gate bias comes from a reference that holds the pair's gm over
process and temperature.

## Pins

| pin | direction | function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| en | in | high runs the pair and the buffer; bias and references stay on while low |
| band | in | 0 selects the lower band, 1 the upper |
| code[4:0] | in | binary fine code, 31 gives the lowest frequency of a band |
| trim[2:0] | in | common-mode trim, one code per band and corner from `cal/cm_trim.csv` |
| rf_out | out | third harmonic into 50 ohm |

## Results

Schematic figures from the signoff run of `make test` (what `.ci/run` runs) at revision aa21f90 on
the 8-core development machine. The core is drawn and passes DRC and LVS (`signoff/core.toml`), but
the acceptance benches still simulate its schematic with estimated wire loads (`signoff/pending`).
The drawn core does not reach the top of the range: with its extracted wire loads the output ran at
21.71 to 25.33 GHz at tt in the design review's run of the second cut, against 24.25 to 27.5 GHz.
Each figure comes from the bench named in brackets, which
`signoff sim signoff/lo.toml BENCH --corner CORNER` also runs (tt: 1.2 V, 27 C; ss_cold: ss, 1.08 V,
-20 C; ff_hot: ff, 1.32 V, 85 C; stress at 1.32 V and -20 C). The signoff run prints every row, met or
pending, at its end. Block-bench figures, the crossing corners and the extracted wiring are in
`doc/blocks.rst`. `signoff/hot.toml` runs band 0 code 31 from enable at 85 C: it reaches 90% in
12.2 ns with typical MOS at 1.08 V and 14.1 ns with slow MOS at 1.32 V, but in 20.8 ns with slow MOS
at 1.08 V, against 20 ns (pending).

| figure | tt | ss_cold | ff_hot | specification |
|---|---|---|---|---|
| output power, band 0 and band 1 centre (function) | -5.53, -4.53 dBm | -6.51, -5.33 dBm | -5.99, -4.87 dBm | at least -12 dBm |
| output range, lowest to highest code (tune) | 23.23 to 28.33 GHz | 22.58 to 28.10 GHz | 23.91 to 28.58 GHz | 24.25 to 27.5 GHz |
| band overlap (tune) | 2.41% | 2.24% | 2.49% | at least 1% |
| third harmonic, worst code (tune) | -7.7 dBm | -9.0 dBm | -8.1 dBm | at least -12 dBm |
| first-, second-harmonic rejection, worst code (tune) | 21.7, 69.1 dB | 20.0, 65.8 dB | 24.0, 72.3 dB | at least 20 dB |
| drain H3 over H1 at the six codes (tune) | -31.4 to -23.5 dB | -28.4 to -22.7 dB | -40.1 to -25.9 dB | |
| total power, worst code (tune) | 39.5 mW | 29.6 mW | 46.7 mW | at most 20 mW at tt |
| enable to 90%, worst code (startup) | 10.6 ns | 9.8 ns | 11.2 ns | at most 20 ns |
| supply pushing, worst code (pushing) | 462 MHz/V | 863 MHz/V | 402 MHz/V | at most 100 MHz/V |
| pair, npn stress at 1.32 V, -20 C (stress) | 2.33, 1.42 V | 2.30, 1.37 V | 2.40, 1.49 V | at most 3.3, 1.5 V |
| lv switch terminals, lowest node (stress) | 1.95, -0.60 V | 2.04, -0.61 V | 1.86, -0.58 V | plan: 1.32 V, -0.3 V |
| phase noise at 1 MHz, band 0 and band 1 (noise) | -109.6, -107.9 dBc/Hz | -108.2, -106.6 dBc/Hz | -109.2, -107.3 dBc/Hz | at most -93 dBc/Hz |
| phase noise at 100 kHz, band 0 and band 1 (noise) | -76.3, -73.9 dBc/Hz | -76.0, -73.9 dBc/Hz | -74.3, -71.9 dBc/Hz | |
| flicker corner, band 0 and band 1 (noise) | 3.06, 2.79 MHz | 5.86, 10.23 MHz | 3.08, 2.34 MHz | at most 1 MHz (200 kHz stretch) |
| flicker corner, five mismatch samples at tt, worse band (noise) | 2.81 to 3.18 MHz | | | at most 1 MHz |
| loop gain at band 0 code 31 (loop_gain) | 1.64 | 1.62 | 1.56 | |
| growth at band 0 code 31 (core_growth) | 1.27 per ns | 1.26 per ns | 1.15 per ns | |
| buffer mu, both modes (stability) | 1.126 | 1.128 | 1.122 | at least 1 |
| gate bias from a dead supply (bias_startup) | 0.92 V | 0.97 V | 0.86 V | at least 0.6 V |
| model frequency error, largest of six codes (model) | 0.24% | 0.23% | 0.22% | at most 0.5% |
| band overlap, model and transistors (model) | 1.96%, 2.41% | 1.79%, 2.24% | 2.06%, 2.49% | |

The loop-gain and growth figures come from `signoff sim` runs of the block benches, and the model
figures from the runs of `make model-table` (`runs/model/`). The timed real-number model
(`model/lo_model.sv`, Icarus Verilog) takes its coils from `coils/transformer.sp`, its capacitances
from AC runs of the cells, one offset a band from a settled run at the band's centre code, its
start-up delays from two runs from enable and the codes' small-signal growth rates, and its jitter
from the thermal phase-noise estimate, all at the corner; `doc/datasheet.rst` describes it.

Phase-noise figures are estimates: ngspice has no periodic noise analysis and its devices are
silent in transient, so device densities from .noise are combined with sensitivities from
transient runs restarted from each band's settled core (`pnoise/`, `benches/noise.py`). At 1 MHz the
pair's own flicker, through a common-gate sensitivity of -732 to -982 MHz/V, sets 48 to 65% of the
non-thermal line, the gate bias at sct 12 to 28%, the drain feed 6 to 38% and vref up to 5%; at
100 kHz the gate bias at sct sets 52 to 80%. The flicker corner lies at 2.3 to 10.2 MHz. Power at
tt, pushing, the flicker corner, the lv switch stress and the start-up with slow MOS at 85 C and
1.08 V are not met, and `signoff/pending` gives each reason with the parts not built yet (the
regulated drain feed, the drawn 9 GHz core and its extraction). The summed simulator cpu of the
signoff run was 12,452 s, over the 10,000 s budget (`doc/cpu.rst`).

## Use

On a fresh machine with the tools below:

    make lo      # the function bench at tt: output frequency and power of both band centres
    make test    # what CI runs: pytest, then signoff on every configuration in signoff/

`make trim` regenerates `cal/cm_trim.csv` at each corner with the trim code whose f_cm/f0 lies nearest 2.1, `make cm-sweep` records
the common-gate sensitivity against f_cm/f0 beyond the trim range in `runs/cm_sweep/`,
`make noise-edges` records the noise estimate at the lowest, centre and highest code of each band in
`runs/noise_edges/`, `make tap-sweep` records the trim code chosen the same way and the noise at tap returns of 20 to
400 pH in `runs/tap_sweep/`, `make model-table` records the model against the transistors at every
corner in `runs/model/`, and `make crossings` records the block benches at the corners between the
locked ones in `runs/crossings/`. `make model-test` runs the model's own testbench in Icarus.
`make datasheet` draws the plots of `doc/datasheet.rst` and writes its figure table (`doc/plots.py`,
whose `--help` lists the runs and tables that it reads). `make gds` draws the core into
`build/gds/core.gds` (`make test` does so first),
and `make picture` renders it to `doc/core_layout.png`.

## Tools

- `signoff` judges the project (`signoff help`). Only `SIGNOFF PASS` on its last line is signed off;
  `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the kit's OSDI models, IHP SG13G2 under `$PDK_ROOT`.
- Icarus Verilog (`iverilog -g2012`, `vvp`) for the model and its testbench.
- Python 3.11 with NumPy, pytest, Matplotlib and the KLayout module, installed into `.venv` by the
  Makefile.

## Documents

- `doc/datasheet.rst`: the macro's reference manual for its user.
- `doc/design_review.rst`: the review's findings and what covers each.
- `doc/notes.rst`: failures met while sizing, with cause and fix.
- `doc/cpu.rst`: simulation cost and the time each bench is given.
- `doc/blocks.rst`: block-bench figures, the core's capacitance budget and its layout.
- `signoff/pending`: every row and part not met or not built yet, with its reason.
