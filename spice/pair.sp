.include bias.sp

.subckt pair dp dn gp gn sct pct_sw vref en vdd vss

* cross-coupled pair, 280u a side
* the secondary is dotted in phase with the primary, so each gate takes the far end
* twenty-eight 10u devices a side as one kit instance with m, because the model's gate resistance has
* a 35 ohm term per instance that does not fall with ng but is divided by m
* 2.5u fingers give about 5% more gm than 5u ones at the same bias, which slow mos at 85 c and 1.08 v
* needs to start near 20 ns; a 290u pair let the buffer oscillate near 30 ghz at ff_hot
xm1 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=4 m=28
xm2 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=4 m=28

* gate bias and switch-node reference, powered while en is low
xbias sct vref vdd vss bias

* supply header, fully on 1 to 1.5 ns after enable
* the former 2 kohm feed from a 4u inverter took 2 ns, which cost band 0 code 31 about 3.5 ns with
* slow mos at 85 c, because the pair then sat idle through most of the start-up noise; a feed of one
* square took 0.6 ns and put the npn vce at 1.50 v in the start-up overshoot at ff, 1.32 v and -20 c
xhi enb en vdd vdd sg13_lv_pmos w=8u l=0.13u
xhn enb en vss vss sg13_lv_nmos w=4u l=0.13u
xhr enb hg vss rppd w=0.5u l=2u b=0
xhp pct_sw hg vdd vdd sg13_lv_pmos w=300u l=0.13u ng=30
.ends
