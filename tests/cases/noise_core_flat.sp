* an extracted core, flat, cut down to what the gate-source patch reads
.subckt core dp dn gp gn sct pct_sw pct ret en band code0 code1 code2 code3 code4 trim0 trim1 trim2 vdd vss
xm1 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2 vss gn dp vss sg13_hv_nmos w=10u l=0.45u ng=2
xm3 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm4 vss vss vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm5 xpair_xbias_d1 xpair_xbias_vb vss vss sg13_hv_nmos w=2u l=0.45u
c1 dp vss 1f
.ends core
