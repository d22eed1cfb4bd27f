.subckt lo_core dp dn en band code0 code1 code2 code3 code4 trim0 trim1 trim2 vdd vss ltap=30p
xcore dp dn gp gn sct pct_sw pct ret en band code0 code1 code2 code3 code4 trim0 trim1 trim2 vdd vss core
xtf dp dn pct gp gn sct transformer
xfeed pct_sw pct feed_coil
xret ret vss tap_return ltap={ltap}

* estimated until the drawn core is simulated
xwires dp dn gp gn pct vss core_wires
.ends
