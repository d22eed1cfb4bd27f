.subckt trim_unit drain gate bias vss
xplate drain node cap_cmim w=5.35u l=5.35u
* 86u: wider switches raise q only slowly and add off-state capacitance to the common-mode budget
xswitch node gate vss vss sg13_hv_nmos w=86u l=0.45u ng=43
xbias node bias vss rppd w=0.5u l=45u b=0
.ends

.subckt trim_double drain gate bias vss
* two unit areas in one element
xplate drain node cap_cmim w=7.57u l=7.57u
xswitch node gate vss vss sg13_hv_nmos w=172u l=0.45u ng=86
xbias node bias vss rppd w=0.5u l=22u b=0
.ends

.subckt trim_quad drain gate bias vss
* four unit areas in one element
xplate drain node cap_cmim w=10.7u l=10.7u
xswitch node gate vss vss sg13_hv_nmos w=344u l=0.45u ng=172
xbias node bias vss rppd w=0.5u l=11u b=0
.ends

.subckt trim dp dn trim0 trim1 trim2 vref vdd vss
* fixed part, about 360 fF a drain: band 1 reaches 2.1 f0 near trim 1 and band 0 near trim 6
xfixedp dp vss cap_cmim w=15.4u l=15.4u
xfixedn dn vss cap_cmim w=15.4u l=15.4u

* node bias from vref, low while the bit is on
* the n-wells sit on vdd to keep their leakage off vref
xbias0p bias0 trim0 vref vdd sg13_lv_pmos w=0.3u l=0.13u
xbias0n bias0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbias1p bias1 trim1 vref vdd sg13_lv_pmos w=0.3u l=0.13u
xbias1n bias1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbias2p bias2 trim2 vref vdd sg13_lv_pmos w=0.3u l=0.13u
xbias2n bias2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* gate feeds, one a bit, shared by both drains' elements
xgate0 trim0 gate0 vss rppd w=0.5u l=10u b=0
xgate1 trim1 gate1 vss rppd w=0.5u l=10u b=0
xgate2 trim2 gate2 vss rppd w=0.5u l=10u b=0

* weights 1:2:4, one element a bit on each drain
xtrim0p dp gate0 bias0 vss trim_unit
xtrim0n dn gate0 bias0 vss trim_unit
xtrim1p dp gate1 bias1 vss trim_double
xtrim1n dn gate1 bias1 vss trim_double
xtrim2p dp gate2 bias2 vss trim_quad
xtrim2n dn gate2 bias2 vss trim_quad
.ends
