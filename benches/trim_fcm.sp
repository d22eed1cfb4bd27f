core common-mode resonance against the fundamental, band @band@ trim @trim@

.include @header@
.include @netlist@
.include @root@/coils/transformer.sp
.include @root@/coils/buffer_coils.sp
.include @root@/spice/core_wires.sp
.include @root@/spice/lo_core.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
@pins@
xcore dp dn en band code0 code1 code2 code3 code4 trim0 trim1 trim2 vdd 0 lo_core
xbuf dp dn c1p c1n c2p c2n en vdd 0 buffer
xtank3 c1p c1n vdd tank3
xbalun c2p c2n vdd rf_out 0 balun
rload rf_out 0 50
idiff dn dp dc 0 ac 1
icmp 0 dp dc 0 ac 0
icmn 0 dn dc 0 ac 0
@extra@

.control
ac lin 1001 6e9 11e9
let zd = mag(v(dp) - v(dn))
meas ac f0 max_at zd
set f0v = "$&f0"
alter idiff acmag = 0
alter icmp acmag = 1
alter icmn acmag = 1
ac lin 1601 12e9 26e9
let zc = mag(v(dp))
meas ac fcm max_at zc
let ratio = fcm / $f0v
echo "fcm_ratio = $&ratio"
echo "fcm_hz = $&fcm"
.endc
.end
