.subckt transformer dp dn pct gp gn sct
* halves of a 122 pH : 488 pH transformer, series r sets q 12 and 15 at 8.7 ghz
* half-to-half k 0.1, so each half is l_diff / 2.2
lp1 dp p1 55.454p
rp1 p1 pct 0.27786
lp2 pct p2 55.454p
rp2 p2 dn 0.27786
ls1 gp s1 221.82p
rs1 s1 sct 0.8892
ls2 sct s2 221.82p
rs2 s2 gn 0.8892

* ka + kb = 0.75 * 1.1 gives k 0.75 differential
* ka - kb = 0.3 * 0.9 gives k 0.3 between the common modes
kpp lp1 lp2 0.1
kss ls1 ls2 0.1
ka1 lp1 ls1 0.5475
ka2 lp2 ls2 0.5475
kb1 lp1 ls2 0.2775
kb2 lp2 ls1 0.2775
.ends

.subckt tap_return pct ret ltap=30p
* embedded return, q 10 at 17.4 ghz
l1 pct n1 {ltap}
r1 n1 ret {ltap * 1.0933e10}
.ends

.subckt feed_coil a b
* supply feed, q 10 at 8.7 ghz
l1 a n1 1n
r1 n1 b 5.466
.ends
