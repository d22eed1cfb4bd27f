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

Schematic figures; the core is drawn (`signoff/core.toml`), but the acceptance benches still run
its schematic with estimated wire loads (`signoff/pending`). Each comes from the bench named in brackets, run with
`signoff sim signoff/lo.toml BENCH --corner CORNER` (tt: 1.2 V, 27 C; ss_cold: ss, 1.08 V, -20 C;
ff_hot: ff, 1.32 V, 85 C; stress at 1.32 V and -20 C), the same benches that `make test` runs; the
noise figures come from the signoff run of `make test` itself. The
signoff run prints every row, met or pending, at its end. Block-bench figures are in
`doc/blocks.rst`.

| figure | tt | ss_cold | ff_hot | specification |
|---|---|---|---|---|
| output power, lower band centre (function) | -6.6 dBm | -7.3 dBm | -6.9 dBm | at least -12 dBm |
| output range, lowest to highest code (tune) | 23.37 to 28.57 GHz | 22.73 to 28.27 GHz | 24.05 to 28.83 GHz | 24.25 to 27.5 GHz |
| band overlap (tune) | 1.30% | 1.34% | 1.27% | at least 1% |
| third harmonic, worst code (tune) | -8.2 dBm | -9.2 dBm | -8.5 dBm | at least -12 dBm |
| first-, second-harmonic rejection (tune) | 23.7, 69.9 dB | 21.6, 72.1 dB | 27.4, 71.8 dB | at least 20 dB |
| drain H3 over H1 at the six codes (tune) | -21.9 to -24.9 dB | | | |
| total power, worst code (tune) | 35.2 mW | 26.7 mW | 42.4 mW | at most 20 mW at tt |
| enable to 90%, worst code (startup) | 13.8 ns | 17.1 ns | 12.5 ns | at most 20 ns |
| supply pushing, worst code (pushing) | 296 MHz/V | 571 MHz/V | 202 MHz/V | at most 100 MHz/V |
| pair, npn stress at 1.32 V, -20 C (stress) | 2.18, 1.39 V | 2.31, 1.35 V | 2.18, 1.47 V | at most 3.3, 1.5 V |
| lv switch terminals, lowest node (stress) | 1.82, -0.53 V | 1.93, -0.55 V | 1.73, -0.52 V | plan: 1.32 V, -0.3 V |
| phase noise at 1 MHz, band 0 and band 1 (noise) | -105.0, -102.2 dBc/Hz | -105.1, -102.6 dBc/Hz | -105.8, -95.8 dBc/Hz | at most -93 dBc/Hz |
| flicker corner, band 0 and band 1 (noise) | none, 565 kHz | none, none | none, 134 kHz | at most 1 MHz (200 kHz stretch) |
| flicker corner, five mismatch samples at tt | band 0 none, band 1 410 to 652 kHz | | | at most 1 MHz |
| loop gain at band 0 code 31 (loop_gain) | 1.39 | 1.29 | 1.39 | |
| buffer mu, both modes (stability) | 1.126 | 1.128 | 1.122 | at least 1 |
| gate bias from a dead supply (bias_startup) | 0.92 V | 0.97 V | 0.86 V | at least 0.6 V |

Phase-noise figures are estimates: ngspice has no periodic noise analysis and its devices are
silent in transient, so device densities from .noise are combined with sensitivities from
transient runs (`pnoise/`, `benches/noise.py`). In band 0 the gate-bias node's white noise, through
a common-gate sensitivity of about 0.8 GHz/V, lies above the tank's thermal noise at every offset,
so its flicker corner is not defined (design notes). Power at tt, pushing and the lv switch stress are
not met, and `signoff/pending` gives each reason with the parts not built yet (the model, the
datasheet and the recorded sweeps).

## Use

On a fresh machine with the tools below:

    make lo      # the function bench at tt: output frequency and power of both band centres
    make test    # what CI runs: pytest, then signoff on every configuration in signoff/

`make trim` regenerates `cal/cm_trim.csv` from the trim search at each corner, `make cm-sweep` records
the common-gate sensitivity against f_cm/f0 beyond the trim range in `runs/cm_sweep/`, and
`make crossings` records the block benches at the corners between the locked ones in
`runs/crossings/`. `make gds` draws the core into `build/gds/core.gds` (`make test` does so first),
and `make picture` renders it to `doc/core_layout.png`.

## Tools

- `signoff` judges the project (`signoff help`). Only `SIGNOFF PASS` on its last line is signed off;
  `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.
- ngspice 45 with the kit's OSDI models, IHP SG13G2 under `$PDK_ROOT`.
- Python 3.11 with NumPy, pytest and the KLayout module, installed into `.venv` by the Makefile.

## Documents

- `doc/design_review.rst`: the review's findings and what covers each.
- `doc/notes.rst`: failures met while sizing, with cause and fix.
- `doc/cpu.rst`: simulation cost and the time each bench is given.
- `doc/blocks.rst`: block-bench figures, the core's capacitance budget and its layout.
- `signoff/pending`: every row and part not met or not built yet, with its reason.
