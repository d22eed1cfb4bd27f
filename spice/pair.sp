.subckt pair dp dn gp gn sct pct_sw vref en vdd vss

* cross-coupled pair, 160u a side
* the secondary is dotted in phase with the primary, so each gate takes the far end
* sixteen instances a side, because the model's gate resistance has a 35 ohm term per instance
* that does not fall with ng
xm1_1 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_2 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_3 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_4 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_5 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_6 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_7 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_8 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_9 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_10 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_11 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_12 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_13 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_14 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_15 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_16 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2

xm2_1 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_2 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_3 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_4 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_5 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_6 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_7 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_8 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_9 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_10 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_11 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_12 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_13 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_14 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_15 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_16 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2

* gate bias and switch-node reference, powered while en is low
xbias sct vref vdd vss bias

* supply header, slow edge from a small inverter and rc
xhi enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xhn enb en vss vss sg13_lv_nmos w=0.5u l=0.5u
xhr enb hg vss rppd w=0.5u l=20u b=0
xhp pct_sw hg vdd vdd sg13_lv_pmos w=300u l=0.13u ng=30
.ends
