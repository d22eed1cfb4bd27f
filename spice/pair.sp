.include bias.sp

.subckt pair dp dn gp gn sct pct_sw vref en vdd vss

* cross-coupled pair, 260u a side
* the secondary is dotted in phase with the primary, so each gate takes the far end
* twenty-six 10u devices a side as one kit instance with m, because the model's gate resistance has
* a 35 ohm term per instance that does not fall with ng but is divided by m
xm1 dp gn vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=26
xm2 dn gp vss vss sg13_hv_nmos w=10u l=0.45u ng=2 m=26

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
