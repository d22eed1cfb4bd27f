core start-up growth at band 0 code 31, from the drain admittance with the loop closed

.include spice/core.sp
.include spice/buffer.sp
.include spice/core_wires.sp
.include spice/lo_core.sp
.include coils/transformer.sp
.include coils/buffer_coils.sp

* supply and static pins: band 0, code 31, trim 7 (the trim table's band 0 code at every corner)
vdd vdd 0 {vdd}
ven en 0 {vdd}
vband band 0 0
vhigh high 0 {vdd}

* core with en high, held at its balanced operating point, and the buffer that loads its drains
xcore dp dn en band high high high high high high high high vdd 0 lo_core
xbuf dp dn c1p c1n c2p c2n en vdd 0 buffer
xtank3 c1p c1n vdd tank3
xbalun c2p c2n vdd rf_out 0 balun
rload rf_out 0 50

* differential test current
idiff dn dp dc 0 ac 1

.control
ac lin 2001 6e9 11e9
let y = 1 / (v(dp) - v(dn))
let g = real(y)
let b = imag(y)

* the fundamental's parallel resonance: susceptance rising through zero
meas ac f_res when b=0 rise=1
meas ac g_res find g at=f_res
let f_low = f_res * 0.998
let f_high = f_res * 1.002
set f_low = "$&f_low"
set f_high = "$&f_high"
meas ac b_low find b at=$f_low
meas ac b_high find b at=$f_high

* the pole of the admittance lies at g / (db/dw) to the right of the axis
let slope = (b_high - b_low) / (2 * pi * (f_high - f_low))
let growth = -g_res / slope * 1e-9
let f_ghz = f_res / 1e9
let g_ms = g_res * 1e3
echo "growth_f0_ghz = $&f_ghz"
echo "growth_g_ms = $&g_ms"
echo "growth_b0_c31_per_ns = $&growth"
.endc
.end
