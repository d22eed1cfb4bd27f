model start-up growth: small-signal loop gain with the loop broken at the pair's gates

.include @header@
.include @netlist@
.include @root@/coils/transformer.sp
.include @root@/coils/buffer_coils.sp
.include @root@/spice/core_wires.sp

* supply and static pins; band, code and trim set in each case below
vdd vdd 0 {vdd}
ven en 0 {vdd}
@pins@

* core with the loop broken between the secondary and the gates
xpair dp dn ta tb sct pct_sw vref en vdd 0 pair
xtf dp dn pct sp sn sct transformer
xbank sp sn code0 code1 code2 code3 code4 band vref vdd 0 bank
xtrim dp dn trim0 trim1 trim2 vref vdd 0 trim
xcdm dp dn cdm
xfeed pct_sw pct feed_coil
xdecap pct ret decap
xret ret 0 tap_return
xwires dp dn sp sn pct 0 core_wires
xbuf dp dn c1p c1n c2p c2n en vdd 0 buffer
xtank3 c1p c1n vdd tank3
xbalun c2p c2n vdd rf_out 0 balun
rload rf_out 0 50

* replica gate load on the secondary: a second pair with its drains held at vdd
xload vdd vdd sp sn lsct vdd lvref 0 vdd 0 pair

* differential drive at the pair gates, riding on the filtered bias
va ta sct dc 0 ac 0.5
vb tb sct dc 0 ac -0.5

.control
set wr_singlescale
set wr_vecnames
@cases@
.endc
.end
