pair device noise densities at the bias of each phase

.include @header@
.include @netlist@

* side 1 of the pair forced to each phase's drain and gate voltage, side 2 at rest
vdd vdd 0 {vdd}
ven en 0 {vdd}
vdrain dp 0 dc {vdd}
vgate gn 0 dc 0.9 ac 1
vdn dn 0 dc {vdd}
vgp gp 0 dc 0.9
xpair dp dn gp gn sct pct_sw vref en vdd 0 pair
* side 1's drain current as a voltage, without noise of its own
hout out 0 vdrain 1

.control
op
let rest = v(sct)
set rest = "$&rest"
alter vgate dc = $rest
alter vgp dc = $rest

* gate-referred flicker at the rest bias
noise v(out) vgate lin 2 1e3 1e4
* a noise run of two or more points leaves its integrated plot current
setplot noise1
let low = inoise_spectrum[0]
let high = inoise_spectrum[1]
echo "flicker_1k = $&low"
echo "flicker_10k = $&high"
noise v(out) vgate lin 1 1e9 1e9
let white = inoise_spectrum
echo "white_gate = $&white"

* drain thermal noise at each phase
@sweep@
.endc
.end
