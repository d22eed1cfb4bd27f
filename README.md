# pohtriplelo

A 24.25 to 27.5 GHz local-oscillator macro in IHP SG13G2 for a 5G millimetre-wave transceiver. A
class-F23 oscillator runs at 8.08 to 9.17 GHz on a 1:2 transformer whose primary centre tap returns to
the pair's sources through an embedded decoupling capacitor and a 30 pH tap return. That common-mode
tank sits just above twice the fundamental and keeps the flicker phase-noise corner low. A
two-stage neutralised npn13G2 buffer tuned at the third harmonic drives 50 ohm through a balun.

```
   vdd ─[header]─ feed 1 nH ─ pct ─────────┐ primary centre tap
                              │            │
                           [decap]   ┌─ dp ══╗╔══ gp ─┬──────┐
                              │ ret  │       ║║       │      ├─[pair]─ vss (sources)
                         30 pH return├─ dn ══╝╚══ gn ─┼──────┘
                              │      │   1:2 transformer ├─[bank 5b + band]─ code[4:0], band
                             vss     │         sct ─ 1k ─ RC filter ─ replica bias
   trim[2:0] ─────────[trim]─────────┤
                                     └─ dp, dn ─[buffer]─ tank3 ─ balun ═ rf_out 50 ohm
```

Every block is a hand-written SPICE subcircuit in `spice/` on the kit's devices; the coils are
lumped models in `coils/`, because the kit has no inductor model.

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

Schematic figures; no layout is drawn yet. They come from the signoff run that `make test` starts
(each bench at tt: 1.2 V, 27 C; ss_cold: ss, 1.08 V, -20 C; ff_hot: ff, 1.32 V, 85 C), and the full
list of rows, met or pending, is printed at its end. Block-bench figures are in `doc/blocks.rst`.

| figure | tt | ss_cold | ff_hot | specification |
|---|---|---|---|---|
| output power at band centres (function) | -4.8 dBm | band 0 does not start | -2.4 dBm | at least -12 dBm |
| output frequency at band centres | 23.9, 26.7 GHz | -, 26.5 GHz | 24.4, 26.9 GHz | |
| flicker corner, worse band (noise) | 651 kHz | band 0 does not start | 869 kHz | at most 1 MHz (200 kHz stretch) |
| flicker corner, five mismatch samples at tt | 624 to 641 kHz | | | at most 1 MHz |
| phase noise at 1 MHz, worse band (noise) | -106.3 dBc/Hz | band 0 does not start | -107.7 dBc/Hz | at most -93 dBc/Hz |
| enable to 90% (startup), band 1 codes | 8.6 to 12.7 ns | | | at most 20 ns |
| small-signal loop gain, band 0 code 31 (loop_gain) | 1.09 | 0.78 | 1.32 | plan: at least 1.5 |
| buffer mu, smallest (stability) | 1.16 | 1.17 | 1.15 | at least 1 |

Phase-noise figures are estimates: ngspice has no periodic noise analysis and its devices are
silent in transient, so device densities from .noise are combined with sensitivities from
transient runs (`pnoise/`, `benches/noise.py`). Band 0 does not start at ss_cold, power at tt is
about 30 mW, and the pushing, tuning-range and start-up rows are not met; `signoff/pending` gives
each reason.

## Use

On a fresh machine with the tools below:

    make lo      # the function bench at tt: output frequency and power of both band centres
    make test    # what CI runs: pytest, then signoff on every configuration in signoff/

`make trim` regenerates `cal/cm_trim.csv` from the trim search at each corner.

## Tools

- `signoff` judges the project (`signoff help`). Only `SIGNOFF PASS` on its last line is signed off;
  `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the kit's OSDI models, IHP SG13G2 under `$PDK_ROOT`.
- Python 3.11 with NumPy and pytest, installed into `.venv` by the Makefile.

## Documents

- `doc/design_review.rst`: the review's findings and what covers each.
- `doc/notes.rst`: failures met while sizing, with cause and fix.
- `doc/cpu.rst`: simulation cost and the time each bench is given.
- `signoff/pending`: every row and part not met or not built yet, with its reason.
