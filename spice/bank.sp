.subckt bank_unit gp gn gate bias vss
xplatep gp np cap_cmim w=2.67u l=2.67u
xplaten gn nn cap_cmim w=2.67u l=2.67u
* 14u keeps the on/off ratio near 2.4 with this unit, and q(r - 1) rises only slowly beyond it
xswitch np gate nn vss sg13_hv_nmos w=14u l=0.45u ng=7
* node feeds of about 18 kohm, because the model puts half of the poly capacitance on the node
xbiasp np bias vss rppd w=0.5u l=36u b=0
xbiasn nn bias vss rppd w=0.5u l=36u b=0
.ends

.subckt bank_band gp gn gate bias vss
* one element for the 80 fF band step, not built from code units
xplatep gp np cap_cmim w=13u l=13u
xplaten gn nn cap_cmim w=13u l=13u
xswitch np gate nn vss sg13_hv_nmos w=336u l=0.45u ng=168
* the node is 26 units wide, so its feed can be longer for the same q off
xbiasp np bias vss rppd w=0.5u l=180u b=0
xbiasn nn bias vss rppd w=0.5u l=180u b=0
.ends

.subckt bank gp gn code0 code1 code2 code3 code4 band vref vdd vss
* band group select
xselectp bandn band vdd vdd sg13_lv_pmos w=1u l=0.13u
xselectn bandn band vss vss sg13_lv_nmos w=0.5u l=0.13u

* node bias from vref, low while the bit is on
* the n-wells sit on vdd to keep their leakage off vref
xbias0p bias0 code0 vref vdd sg13_lv_pmos w=0.3u l=0.13u
xbias0n bias0 code0 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbias1p bias1 code1 vref vdd sg13_lv_pmos w=0.3u l=0.13u
xbias1n bias1 code1 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbias2p bias2 code2 vref vdd sg13_lv_pmos w=0.3u l=0.13u
xbias2n bias2 code2 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbias3p bias3 code3 vref vdd sg13_lv_pmos w=0.3u l=0.13u
xbias3n bias3 code3 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbias4p bias4 code4 vref vdd sg13_lv_pmos w=0.3u l=0.13u
xbias4n bias4 code4 vss vss sg13_lv_nmos w=0.3u l=0.13u
xbiasbandp biasband bandn vref vdd sg13_lv_pmos w=0.3u l=0.13u
xbiasbandn biasband bandn vss vss sg13_lv_nmos w=0.3u l=0.13u

* gate feeds, one a bit, so the gates float at rf
xgate0 code0 gate0 vss rppd w=0.5u l=10u b=0
xgate1 code1 gate1 vss rppd w=0.5u l=10u b=0
xgate2 code2 gate2 vss rppd w=0.5u l=10u b=0
xgate3 code3 gate3 vss rppd w=0.5u l=10u b=0
xgate4 code4 gate4 vss rppd w=0.5u l=10u b=0
xgateband bandn gateband vss rppd w=0.5u l=10u b=0

* code0
xcode0 gp gn gate0 bias0 vss bank_unit

* code1
xcode1_1 gp gn gate1 bias1 vss bank_unit
xcode1_2 gp gn gate1 bias1 vss bank_unit

* code2
xcode2_1 gp gn gate2 bias2 vss bank_unit
xcode2_2 gp gn gate2 bias2 vss bank_unit
xcode2_3 gp gn gate2 bias2 vss bank_unit
xcode2_4 gp gn gate2 bias2 vss bank_unit

* code3
xcode3_1 gp gn gate3 bias3 vss bank_unit
xcode3_2 gp gn gate3 bias3 vss bank_unit
xcode3_3 gp gn gate3 bias3 vss bank_unit
xcode3_4 gp gn gate3 bias3 vss bank_unit
xcode3_5 gp gn gate3 bias3 vss bank_unit
xcode3_6 gp gn gate3 bias3 vss bank_unit
xcode3_7 gp gn gate3 bias3 vss bank_unit
xcode3_8 gp gn gate3 bias3 vss bank_unit

* code4
xcode4_1 gp gn gate4 bias4 vss bank_unit
xcode4_2 gp gn gate4 bias4 vss bank_unit
xcode4_3 gp gn gate4 bias4 vss bank_unit
xcode4_4 gp gn gate4 bias4 vss bank_unit
xcode4_5 gp gn gate4 bias4 vss bank_unit
xcode4_6 gp gn gate4 bias4 vss bank_unit
xcode4_7 gp gn gate4 bias4 vss bank_unit
xcode4_8 gp gn gate4 bias4 vss bank_unit
xcode4_9 gp gn gate4 bias4 vss bank_unit
xcode4_10 gp gn gate4 bias4 vss bank_unit
xcode4_11 gp gn gate4 bias4 vss bank_unit
xcode4_12 gp gn gate4 bias4 vss bank_unit
xcode4_13 gp gn gate4 bias4 vss bank_unit
xcode4_14 gp gn gate4 bias4 vss bank_unit
xcode4_15 gp gn gate4 bias4 vss bank_unit
xcode4_16 gp gn gate4 bias4 vss bank_unit

* band group, on in band 0
xband gp gn gateband biasband vss bank_band
.ends
