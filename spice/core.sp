.include pair.sp
.include bank.sp
.include trim.sp
.include decap.sp
.include cdm.sp

.subckt core dp dn gp gn sct pct_sw pct ret en band code0 code1 code2 code3 code4 trim0 trim1 trim2 vdd vss

* oscillator and its capacitors
xpair dp dn gp gn sct pct_sw vref en vdd vss pair
xbank gp gn code0 code1 code2 code3 code4 band vref vdd vss bank
xtrim dp dn trim0 trim1 trim2 vref vdd vss trim

* second resonance near 3 f0
xcdm dp dn cdm

* common-mode return
xdecap pct ret decap
.ends
