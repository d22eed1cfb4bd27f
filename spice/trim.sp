.subckt trim_unit drain gate bias vss
xplate drain node cap_cmim w=5.2u l=5.2u
* 48u gives about 14 fF off, which the common-mode plan counts on
xswitch node gate vss vss sg13_lv_nmos w=48u l=0.13u ng=24
xbias node bias vss rppd w=0.5u l=45u b=0
.ends

.subckt trim_double drain gate bias vss
* two unit areas in one element
xplate drain node cap_cmim w=7.36u l=7.36u
xswitch node gate vss vss sg13_lv_nmos w=96u l=0.13u ng=48
xbias node bias vss rppd w=0.5u l=22u b=0
.ends

.subckt trim_quad drain gate bias vss
* four unit areas in one element
xplate drain node cap_cmim w=10.4u l=10.4u
xswitch node gate vss vss sg13_lv_nmos w=192u l=0.13u ng=96
xbias node bias vss rppd w=0.5u l=11u b=0
.ends

.subckt trim_shift vref vnode vdd vss
* the off switches leak up to about 1 ua from node to vss at ff_hot, so the nodes take their level from a follower
* vref sees only a gate, and the follower draws about 1 ua from vdd
xfollow vdd vref vnode vss sg13_lv_nmos w=4u l=2u
xsink vnode vref vss vss sg13_lv_nmos w=0.3u l=20u
.ends

.subckt trim dp dn trim0 trim1 trim2 vref vdd vss
* fixed part, about 450 fF a drain, so trim 0 to 7 spans f_cm of 2.38 to 2.15 f0 in band 0 and 2.20 to 1.99 f0 in band 1
xfixedp dp vss cap_cmim w=17.3u l=17.3u
xfixedn dn vss cap_cmim w=17.3u l=17.3u

* off-state node level, shifted down from vref
xshift vref vnode vdd vss trim_shift

* node bias from vnode, low while the bit is on
* the n-wells sit on vdd to keep their leakage off vnode
xbias0p bias0 trim0 vnode vdd sg13_lv_pmos w=0.3u l=0.13u
xbias0n bias0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbias1p bias1 trim1 vnode vdd sg13_lv_pmos w=0.3u l=0.13u
xbias1n bias1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbias2p bias2 trim2 vnode vdd sg13_lv_pmos w=0.3u l=0.13u
xbias2n bias2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u

* gate feeds, one a bit, shared by both drains' elements
* the divider sets the on-state gate 3% under vdd, so the rf ripple on the nodes keeps vgs under 1.32 v
* the feed keeps the divider's poly capacitance off the gate
xdivide0 trim0 tap0 vss rppd w=0.5u l=20u b=0
xhold0 tap0 vss vss rppd w=0.5u l=640u b=0
xgate0 tap0 gate0 vss rppd w=0.5u l=40u b=0
xdivide1 trim1 tap1 vss rppd w=0.5u l=20u b=0
xhold1 tap1 vss vss rppd w=0.5u l=640u b=0
xgate1 tap1 gate1 vss rppd w=0.5u l=40u b=0
xdivide2 trim2 tap2 vss rppd w=0.5u l=20u b=0
xhold2 tap2 vss vss rppd w=0.5u l=640u b=0
xgate2 tap2 gate2 vss rppd w=0.5u l=40u b=0

* weights 1:2:4, one element a bit on each drain
xtrim0p dp gate0 bias0 vss trim_unit
xtrim0n dn gate0 bias0 vss trim_unit
xtrim1p dp gate1 bias1 vss trim_double
xtrim1n dn gate1 bias1 vss trim_double
xtrim2p dp gate2 bias2 vss trim_quad
xtrim2n dn gate2 bias2 vss trim_quad
.ends
