.subckt lo_core dp dn en band code0 code1 code2 code3 code4 trim0 trim1 trim2 vdd vss ltap=30p

* oscillator
xpair dp dn gp gn sct pct_sw vref en vdd vss pair
xtf dp dn pct gp gn sct transformer
xbank gp gn code0 code1 code2 code3 code4 band vref vdd vss bank
xtrim dp dn trim0 trim1 trim2 vref vdd vss trim

* second resonance near 3 f0
xcdm dp dn cdm

* common-mode return
xfeed pct_sw pct feed_coil
xdecap pct ret decap
xret ret vss tap_return ltap={ltap}

xwires dp dn gp gn pct vss core_wires
.ends
