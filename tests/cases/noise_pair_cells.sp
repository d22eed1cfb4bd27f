* cells as signoff writes them, cut down to what the gate-source patch reads
.subckt pair dp dn gp gn sct pct_sw vref en vdd vss
xm1_1 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_2 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_1 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_2 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xrep vb vb vss vss sg13_hv_nmos w=1u l=0.45u
xbias sct vref vdd vss bias
xhp pct_sw hg vdd vdd sg13_lv_pmos w=300u l=0.13u ng=30
.ends pair
.subckt other a b
xm9 a gn vss vss sg13_hv_nmos w=1u l=0.45u
.ends other
