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

Schematic figures (no layout is drawn yet), each from the run named beside it at the tt corner (1.2
V, 27 C). The whole list of rows, with what is met and what is pending, is printed by `make test`.

| figure | value | specification | run |
|---|---|---|---|
| output power, band centre codes | see below | at least -12 dBm | `signoff sim signoff/lo.toml function --corner tt` |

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
