.subckt buffer dp dn c1p c1n c2p c2n en vdd vss

* enable
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u

* tail reference
* the current is the vgs of xm1 over xr, so it follows the nmos threshold and rppd and not the supply
xp1 p p vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xp2 a p vdd vdd sg13_lv_pmos w=16u l=1u ng=2
xm1 a g vss vss sg13_lv_nmos w=3u l=1u
xm2 p a g vss sg13_lv_nmos w=16u l=1u ng=2
xr g vss vss rppd w=0.5u l=120u b=0

* start-up, idle once a rises
xps st vss vdd vdd sg13_lv_pmos w=0.5u l=20u
xns st a vss vss sg13_lv_nmos w=2u l=0.5u
* the start-up pull must bring the mirror gates (about 1.4 pF) down within a nanosecond of enable
xnk p st vss vss sg13_lv_nmos w=4u l=0.13u

* tail bias, fingers kept at 8 um or less because a wider single finger loses most of its current
* in the model
* the reference stays on while en is low. Each mirror output is steered between its tail diode and
* an equal dummy diode, so its drain holds its voltage at enable: pulling the tail gate itself low
* kicked the mirror gates through their drain overlap, and the reference took about 100 ns to
* recover, with the tail currents 20% low for the first 30 ns
xp3 m2 p vdd vdd sg13_lv_pmos w=192u l=1u ng=24
xon2n m2 en bias2 vss sg13_lv_nmos w=8u l=0.13u
xon2p m2 enb bias2 vdd sg13_lv_pmos w=8u l=0.13u
xoff2n m2 enb d2 vss sg13_lv_nmos w=8u l=0.13u
xoff2p m2 en d2 vdd sg13_lv_pmos w=8u l=0.13u
xdummy2 d2 d2 vss vss sg13_lv_nmos w=12u l=0.5u
xmref2 bias2 bias2 vss vss sg13_lv_nmos w=12u l=0.5u
xmoff2 bias2 enb vss vss sg13_lv_nmos w=1u l=0.13u
xp4 m1 p vdd vdd sg13_lv_pmos w=192u l=1u ng=24
xon1n m1 en bias1 vss sg13_lv_nmos w=8u l=0.13u
xon1p m1 enb bias1 vdd sg13_lv_pmos w=8u l=0.13u
xoff1n m1 enb d1 vss sg13_lv_nmos w=8u l=0.13u
xoff1p m1 en d1 vdd sg13_lv_pmos w=8u l=0.13u
xdummy1 d1 d1 vss vss sg13_lv_nmos w=4.2u l=0.15u
xmref1 bias1 bias1 vss vss sg13_lv_nmos w=4.2u l=0.15u
xmoff1 bias1 enb vss vss sg13_lv_nmos w=1u l=0.13u

* input divider passes about 0.8 of the drain swing, because the drains carry under 0.5 V
* differential and little third harmonic, so stage 1 must make most of it
xcs1 dp b1p cap_cmim w=7.75u l=7.75u
xcs2 dn b1n cap_cmim w=7.75u l=7.75u
xcg1 b1p vss cap_cmim w=3.16u l=3.16u
xcg2 b1n vss cap_cmim w=3.16u l=3.16u
* the low bias resistance damps the nearly lossless input, without which mu falls below 1 near 20 ghz
* differentially and near 48 ghz in common mode at slow-cold
xrb1 vdd b1p vss rppd w=2u l=1.5u b=0
xrb2 vdd b1n vss rppd w=2u l=1.5u b=0

* stage 1, 1.8 mA into tank3
* self-heating off: its thermal node stalls the transient at the swing peaks, and its time
* constant is microseconds, far beyond any run here
xq1p c1p b1p e1 vss npn13G2 Nx=2 selft=0
xq1n c1n b1n e1 vss npn13G2 Nx=2 selft=0
* below full neutralisation, because in common mode these add to the base-collector capacitance
xcn1p b1p c1n cap_cmim w=1.4u l=1.4u
xcn1n b1n c1p cap_cmim w=1.4u l=1.4u
* short and narrow tail, because the capacitance of a 352 um tail on e1 makes the common-mode input
* negative above 40 ghz, as an emitter follower with a capacitive load
xtail1 e1 bias1 vss vss sg13_lv_nmos w=88u l=0.15u ng=11
* placed for the first-harmonic rejection at the top of band 1 at slow-cold, where the fundamental
* leaks most; a smaller one costs third harmonic at the bottom of band 0 at fast-hot
xct1 c1p c1n cap_cmim w=3.4u l=3.4u

* stage 2, 2.85 mA into the balun, bases at vdd through the tank3 tap
xq2p c2p c1p e2 vss npn13G2 Nx=2 selft=0
xq2n c2n c1n e2 vss npn13G2 Nx=2 selft=0
xcn2p c1p c2n cap_cmim w=1.53u l=1.53u
xcn2n c1n c2p cap_cmim w=1.53u l=1.53u
xtail2 e2 bias2 vss vss sg13_lv_nmos w=584u l=0.5u ng=73
* tunes the loaded balun primary to about 25 ghz at tt
xct2 c2p c2n cap_cmim w=7.1u l=7.1u
.ends
