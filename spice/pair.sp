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

* constant-gm reference
xn1 n1 n1 vss vss sg13_lv_nmos w=4u l=2u
xn2 n2 n1 ns vss sg13_lv_nmos w=16u l=2u
xrs ns vss vss rppd w=1u l=40u b=0
xp1 n1 n2 vdd vdd sg13_lv_pmos w=8u l=1u
xp2 n2 n2 vdd vdd sg13_lv_pmos w=8u l=1u

* start-up, idle once n1 rises
xps st vss vdd vdd sg13_lv_pmos w=0.5u l=20u
xns st n1 vss vss sg13_lv_nmos w=2u l=0.5u
xnk n2 st vss vss sg13_lv_nmos w=0.5u l=1u

* replica at 1/160 of the pair, for about 1.0 V of gate bias at tt
xp3 vb n2 vdd vdd sg13_lv_pmos w=16u l=1u
xrep vb vb vss vss sg13_hv_nmos w=1u l=0.45u

* gate bias filter, corner near 8 khz
xrf vb vbf vss rppd w=0.5u l=400u b=0
xcf vbf vss cap_cmim w=100u l=100u
* blocks the secondary's own common-mode tank at 2f0
xri vbf sct vss rppd w=1u l=4u b=0

* switch-node reference for bank and trim, same filter
xp4 vr n2 vdd vdd sg13_lv_pmos w=8u l=1u
xdr vr vr vss vss sg13_hv_nmos w=2u l=0.45u
xrv vr vref vss rppd w=0.5u l=400u b=0
xcv vref vss cap_cmim w=100u l=100u

* supply header, slow edge from a small inverter and rc
xhi enb en vdd vdd sg13_lv_pmos w=1u l=0.13u
xhn enb en vss vss sg13_lv_nmos w=0.5u l=0.5u
xhr enb hg vss rppd w=0.5u l=20u b=0
xhp pct_sw hg vdd vdd sg13_lv_pmos w=300u l=0.13u ng=30
.ends
