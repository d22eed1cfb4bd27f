.subckt lo_top en band code0 code1 code2 code3 code4 trim0 trim1 trim2 rf_out vdd vss ltap=30p
xcore dp dn en band code0 code1 code2 code3 code4 trim0 trim1 trim2 vdd vss lo_core ltap={ltap}

* third-harmonic buffer
xbuf dp dn c1p c1n c2p c2n en vdd vss buffer
xtank3 c1p c1n vdd tank3
xbalun c2p c2n vdd rf_out vss balun
.ends
