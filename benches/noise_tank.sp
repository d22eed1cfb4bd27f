core tank conductance at the oscillation frequency, loop broken at the gates

.include @header@
.include @netlist@
.include @root@/coils/transformer.sp
.include @root@/coils/buffer_coils.sp
.include @root@/spice/core_wires.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}
@pins@

* core with the pair's gates held at the filtered bias
xpair dp dn ta tb sct pct_sw vref en vdd 0 pair
xtf dp dn pct sp sn sct transformer
xbank sp sn code0 code1 code2 code3 code4 band vref vdd 0 bank
xtrim dp dn trim0 trim1 trim2 vref vdd 0 trim
xfeed pct_sw pct feed_coil
xdecap pct ret decap
xret ret 0 tap_return
xwires dp dn sp sn pct 0 core_wires
xbuf dp dn c1p c1n c2p c2n en vdd 0 buffer
xtank3 c1p c1n vdd tank3
xbalun c2p c2n vdd rf_out 0 balun
rload rf_out 0 50
* the secondary still loads with a second pair's gates, drains held at vdd
xload vdd vdd sp sn lsct vdd lvref 0 vdd 0 pair
va ta sct 0
vb tb sct 0
iz dn dp dc 0 ac 1

.control
ac lin 1 @f0@ @f0@
let y = 1 / (v(dp) - v(dn))
let tank_g = real(y)
echo "tank_g = $&tank_g"
.endc
.end
