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
                              │ ret  │ [cdm] ║║       │      ├─[pair 260 um]─ vss (sources)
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

Schematic figures from the clean-clone CI run of the revision that added the drawn core (`.ci/run`,
which runs `make test`). The core is drawn and passes DRC and LVS (`signoff/core.toml`), but the
acceptance benches still simulate its schematic with estimated wire loads, because the extracted core
costs about 260 s of cpu a nanosecond and its wiring lowers f0 by 9 to 12% (`signoff/pending`,
`doc/cpu.rst`). Each figure comes from the bench named in brackets, which
`signoff sim signoff/lo.toml BENCH --corner CORNER` also runs (tt: 1.2 V, 27 C; ss_cold: ss, 1.08 V,
-20 C; ff_hot: ff, 1.32 V, 85 C; stress at 1.32 V and -20 C). The signoff run prints every row, met or
pending, at its end. Block-bench figures, the crossing corners and the extracted wiring are in
`doc/blocks.rst`.

| figure | tt | ss_cold | ff_hot | specification |
|---|---|---|---|---|
| output power, band 0 and band 1 centre (function) | -5.4, -4.5 dBm | -6.1, -5.4 dBm | -5.8, -4.8 dBm | at least -12 dBm |
| output range, lowest to highest code (tune) | 23.35 to 28.11 GHz | 22.72 to 27.73 GHz | 24.03 to 28.81 GHz | 24.25 to 27.5 GHz |
| band overlap (tune) | 2.14% | 2.24% | 1.26% | at least 1% |
| third harmonic, worst code (tune) | -7.2 dBm | -8.3 dBm | -7.7 dBm | at least -12 dBm |
| first-, second-harmonic rejection, worst code (tune) | 22.6, 75.3 dB | 20.8, 76.6 dB | 27.3, 71.0 dB | at least 20 dB |
| drain H3 over H1 at the six codes (tune) | -28.7 to -23.2 dB | -29.1 to -23.9 dB | -27.1 to -24.9 dB | |
| total power, worst code (tune) | 37.5 mW | 28.2 mW | 42.4 mW | at most 20 mW at tt |
| enable to 90%, worst code (startup) | 11.3 ns | 18.0 ns | 11.7 ns | at most 20 ns |
| supply pushing, worst code (pushing) | 304 MHz/V | 481 MHz/V | 223 MHz/V | at most 100 MHz/V |
| pair, npn stress at 1.32 V, -20 C (stress) | 2.42, 1.31 V | 2.38, 1.29 V | 2.14, 1.42 V | at most 3.3, 1.5 V |
| lv switch terminals, lowest node (stress) | 1.89, -0.53 V | 1.99, -0.55 V | 1.69, -0.50 V | plan: 1.32 V, -0.3 V |
| phase noise at 1 MHz, band 0 and band 1 (noise) | -110.5 dBc/Hz, no figure | -110.0, -109.7 dBc/Hz | -109.8, -107.7 dBc/Hz | at most -93 dBc/Hz |
| flicker corner, band 0 and band 1 (noise) | 2.89 MHz, no figure | 3.05, 4.92 MHz | 3.60, 1.34 MHz | at most 1 MHz (200 kHz stretch) |
| flicker corner, five mismatch samples at tt (noise) | 2.89 to 3.51 MHz in band 0, 3.63 to 4.17 MHz in band 1 | | | at most 1 MHz |
| loop gain at band 0 code 31 (loop_gain) | 1.39 | 1.29 | 1.39 | |
| buffer mu, both modes (stability) | 1.126 | 1.128 | 1.122 | at least 1 |
| gate bias from a dead supply (bias_startup) | 0.92 V | 0.97 V | 0.86 V | at least 0.6 V |
| model frequency error, largest of six codes (model) | 0.23% | 0.22% | 0.28% | at most 0.5% |
| band overlap, model and transistors (model) | 1.75%, 2.14% | 1.92%, 2.25% | 0.96%, 1.27% | |

The loop-gain and gate-bias figures come from `signoff sim` runs of their block benches, and the model
figures from the runs of `make model-table` (`runs/model/`). The timed real-number model
(`model/lo_model.sv`, Icarus Verilog) takes its coils from `coils/transformer.sp`, its capacitances
from AC runs of the cells, one offset a band from the transistors at the band's centre code, its
start-up delays from runs from enable and its jitter from the thermal phase-noise estimate, all at
the corner; `doc/datasheet.rst` describes it. At tt the
noise bench stops after band 0, where its check finds trim 6 better than the table's 7 by 1.6 MHz/V
against a resolution of 1.15 MHz/V. A trim step scatters the sensitivity by more than that, so the
check is kept and band 1 at tt is pending with the trim search (design notes).

Phase-noise figures are estimates: ngspice has no periodic noise analysis and its devices are
silent in transient, so device densities from .noise are combined with sensitivities from
transient runs (`pnoise/`, `benches/noise.py`). The pair's own flicker, through a common-gate
sensitivity of -0.73 to -0.85 GHz/V, sets 69 to 77% of the non-thermal line at 1 MHz, and the
gate-bias network the rest, so the flicker corner lies at 1.3 to 4.9 MHz. These noise figures were
made before the impulse-charge fix, with a thermal line 0.92 dB low (design notes). Power at tt,
pushing, the flicker corner and the lv switch stress are not met, and `signoff/pending` gives each
reason with the parts not finished (the tap sweep at two of its six tap returns, and a rerun of the
recorded noise tables).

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
