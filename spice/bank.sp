.subckt bank_unit gp gn gate bias vss
xplatep gp np cap_cmim w=3.17u l=3.17u
xplaten gn nn cap_cmim w=3.17u l=3.17u
* 12u holds the off-state vds under 1.32 v at 1 v a side, and an odd ng gives np and nn the same diffusion
xswitch np gate nn vss sg13_lv_nmos w=12u l=0.13u ng=5
* node feeds of about 18 kohm, because the model puts half of the poly capacitance on the node
xbiasp np bias vss rppd w=0.5u l=36u b=0
xbiasn nn bias vss rppd w=0.5u l=36u b=0
.ends

* binary elements, each the unit's devices n times over in one element: plates of the same area and
* edge capacitance, switch and node feeds n times as wide, so the element behaves as n units in
* parallel with one node pair
.subckt bank_x2 gp gn gate bias vss
xplatep gp np cap_cmim w=4.505u l=4.505u
xplaten gn nn cap_cmim w=4.505u l=4.505u
xswitch np gate nn vss sg13_lv_nmos w=24u l=0.13u ng=10
xbiasp np bias vss rppd w=1u l=36u b=0
xbiasn nn bias vss rppd w=1u l=36u b=0
.ends

.subckt bank_x4 gp gn gate bias vss
xplatep gp np cap_cmim w=6.395u l=6.395u
xplaten gn nn cap_cmim w=6.395u l=6.395u
xswitch np gate nn vss sg13_lv_nmos w=48u l=0.13u ng=20
xbiasp np bias vss rppd w=2u l=36u b=0
xbiasn nn bias vss rppd w=2u l=36u b=0
.ends

.subckt bank_x8 gp gn gate bias vss
xplatep gp np cap_cmim w=9.065u l=9.065u
xplaten gn nn cap_cmim w=9.065u l=9.065u
xswitch np gate nn vss sg13_lv_nmos w=96u l=0.13u ng=40
xbiasp np bias vss rppd w=4u l=36u b=0
xbiasn nn bias vss rppd w=4u l=36u b=0
.ends

.subckt bank_x16 gp gn gate bias vss
xplatep gp np cap_cmim w=12.84u l=12.84u
xplaten gn nn cap_cmim w=12.84u l=12.84u
xswitch np gate nn vss sg13_lv_nmos w=192u l=0.13u ng=80
xbiasp np bias vss rppd w=8u l=36u b=0
xbiasn nn bias vss rppd w=8u l=36u b=0
.ends

.subckt bank_band gp gn gate bias vss
* one element for the 80 fF band step, not built from code units
* 381u keeps its off-state vds under 1.32 v, as in the unit
xplatep gp np cap_cmim w=15.9u l=15.9u
xplaten gn nn cap_cmim w=15.9u l=15.9u
xswitch np gate nn vss sg13_lv_nmos w=381u l=0.13u ng=127
* the node is 25 units wide, so its feed can be longer for the same q off
xbiasp np bias vss rppd w=0.5u l=180u b=0
xbiasn nn bias vss rppd w=0.5u l=180u b=0
.ends

.subckt bank_shift vref vnode vdd vss
* off-state node level near 0.6 v, so np and nn stay between -0.3 and 1.32 v at full swing, which vref at 0.8 to 0.9 v does not allow
* vref sees only a gate, and the follower draws about 1 ua from vdd
xfollow vdd vref vnode vss sg13_lv_nmos w=4u l=2u
xsink vnode vref vss vss sg13_lv_nmos w=0.3u l=20u
.ends

.subckt bank gp gn code0 code1 code2 code3 code4 band vref vdd vss
* band group select
xselectp bandn band vdd vdd sg13_lv_pmos w=1u l=0.13u
xselectn bandn band vss vss sg13_lv_nmos w=0.5u l=0.13u

* off-state node level, shifted down from vref
xshift vref vnode vdd vss bank_shift

* node bias from vnode, low while the bit is on
* the n-wells sit on vdd to keep their leakage off vnode
xbias0p bias0 code0 vnode vdd sg13_lv_pmos w=0.3u l=0.13u
xbias0n bias0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbias1p bias1 code1 vnode vdd sg13_lv_pmos w=0.3u l=0.13u
xbias1n bias1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbias2p bias2 code2 vnode vdd sg13_lv_pmos w=0.3u l=0.13u
xbias2n bias2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbias3p bias3 code3 vnode vdd sg13_lv_pmos w=0.3u l=0.13u
xbias3n bias3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbias4p bias4 code4 vnode vdd sg13_lv_pmos w=0.3u l=0.13u
xbias4n bias4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbiasbandp biasband bandn vnode vdd sg13_lv_pmos w=0.3u l=0.13u
xbiasbandn biasband bandn vss vss sg13_lv_nmos w=0.3u l=0.13u

* gate feeds, one a bit, so the gates float at rf
* the divider sets the on-state gate 3% under vdd, so the rf ripple on the nodes keeps vgs under 1.32 v
* the feed keeps the divider's poly capacitance off the gate
xdivide0 code0 tap0 vss rppd w=0.5u l=20u b=0
xhold0 tap0 vss vss rppd w=0.5u l=640u b=0
xgate0 tap0 gate0 vss rppd w=0.5u l=40u b=0
xdivide1 code1 tap1 vss rppd w=0.5u l=20u b=0
xhold1 tap1 vss vss rppd w=0.5u l=640u b=0
xgate1 tap1 gate1 vss rppd w=0.5u l=40u b=0
xdivide2 code2 tap2 vss rppd w=0.5u l=20u b=0
xhold2 tap2 vss vss rppd w=0.5u l=640u b=0
xgate2 tap2 gate2 vss rppd w=0.5u l=40u b=0
xdivide3 code3 tap3 vss rppd w=0.5u l=20u b=0
xhold3 tap3 vss vss rppd w=0.5u l=640u b=0
xgate3 tap3 gate3 vss rppd w=0.5u l=40u b=0
xdivide4 code4 tap4 vss rppd w=0.5u l=20u b=0
xhold4 tap4 vss vss rppd w=0.5u l=640u b=0
xgate4 tap4 gate4 vss rppd w=0.5u l=40u b=0
xdivideband bandn tapband vss rppd w=0.5u l=20u b=0
xholdband tapband vss vss rppd w=0.5u l=640u b=0
xgateband tapband gateband vss rppd w=0.5u l=40u b=0

* one element a bit, weights 1:2:4:8:16
* an element rather than repeated units, because each unit's two node feeds cost as much
* simulation time as a pair device
xcode0 gp gn gate0 bias0 vss bank_unit
xcode1 gp gn gate1 bias1 vss bank_x2
xcode2 gp gn gate2 bias2 vss bank_x4
xcode3 gp gn gate3 bias3 vss bank_x8
xcode4 gp gn gate4 bias4 vss bank_x16

* band group, on in band 0
xband gp gn gateband biasband vss bank_band
.ends
