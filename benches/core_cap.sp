core drain capacitance

.include spice/core.sp

* both drains driven together, so the figure is one drain's share of the common-mode tank and the
* floating capacitor carries nothing; gates on the bias, band 0, code 16, trim 4
vdd vdd 0 {vdd}
vdp dp 0 dc {vdd} ac 1
vdn dn 0 dc {vdd} ac 1
rfeed pct_sw pct 1
xcore dp dn sct sct sct pct_sw pct 0 en 0 0 0 0 0 code4 0 0 trim2 vdd 0 core
ven en 0 {vdd}
vcode4 code4 0 {vdd}
vtrim2 trim2 0 {vdd}

.ac lin 1 8.5e9 8.5e9
.control
run
let drain_cap_ff = imag(-i(vdp)) / (2 * pi * 8.5e9) * 1e15
print drain_cap_ff
.endc
.end
