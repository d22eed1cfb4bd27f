.include bias.sp

.subckt pair dp dn gp gn sct pct_sw vref en vdd vss

* cross-coupled pair, 260u a side
* the secondary is dotted in phase with the primary, so each gate takes the far end
* twenty-six instances a side, because the model's gate resistance has a 35 ohm term per instance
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
xm1_17 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_18 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_19 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_20 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_21 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_22 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_23 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_24 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_25 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm1_26 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2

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
xm2_17 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_18 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_19 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_20 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_21 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_22 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_23 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_24 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_25 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xm2_26 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2


* gate bias and switch-node reference, powered while en is low
xbias sct vref vdd vss bias

* supply header, on over about 1 ns
* a 10 kohm gate feed from a weak inverter held the drains down for 8 ns at ss_cold, longer than
* the seeded start-up noise lasts
xhi enb en vdd vdd sg13_lv_pmos w=4u l=0.13u
xhn enb en vss vss sg13_lv_nmos w=2u l=0.13u
xhr enb hg vss rppd w=0.5u l=4u b=0
xhp pct_sw hg vdd vdd sg13_lv_pmos w=300u l=0.13u ng=30
.ends
