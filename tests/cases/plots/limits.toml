# test input of tests/test_plots.py: three rows in the form of signoff/lo.limits.toml
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.08
temp = -20

[[spec]]
name = "h3_power"
figure = "tune.h3_dbm"
min = -12
unit = "dBm"
about = "third harmonic into 50 ohm"

[[spec]]
name = "power"
figure = "tune.power_mw"
max = 20
unit = "mW"
corners = ["tt"]
reason = "typical only"
about = "total supply power"

[[spec]]
name = "flicker_corner_mismatch"
figure = "noise.flicker_corner_khz"
max = 1000
unit = "kHz"
samples = 3
about = "mismatch samples"

[[spec]]
name = "phase_noise_1mhz"
figure = "noise.pn_1mhz_dbc"
max = -93
unit = "dBc/Hz"
about = "phase noise at 1 MHz"
