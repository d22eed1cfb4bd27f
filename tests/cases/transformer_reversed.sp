.subckt transformer dp dn pct gp gn sct
* the second primary half drawn from its far end, so its sign along the path is negative
lp1 dp p1 50p
rp1 p1 pct 0.25
lp2 p2 pct 50p
rp2 p2 dn 0.25
ls1 gp s1 200p
rs1 s1 sct 1
ls2 sct s2 200p
rs2 s2 gn 1
ka1 lp1 ls1 0.5
ka2 lp2 ls2 0.5
.ends
