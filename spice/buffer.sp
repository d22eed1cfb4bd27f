.subckt buffer dp dn c1p c1n c2p c2n en vdd vss

* enable
xinvp enb en vdd vdd sg13_lv_pmos w=2u l=0.13u
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u

* tail reference, mirrored 1:11 into each tail
* the tails are wide nmos because at 1.08 V and -20 C the emitters sit only about 0.2 V above vss,
* where an npn tail saturates
xswitch top enb vdd vdd sg13_lv_pmos w=16u l=0.13u
xrref top bias vss rppd w=1u l=11.9u b=0
xmref bias bias vss vss sg13_lv_nmos w=32u l=0.5u ng=4
xmoff bias enb vss vss sg13_lv_nmos w=1u l=0.13u

* input divider passes about 0.8 of the drain swing, because the drains carry under 0.5 V
* differential and little third harmonic, so stage 1 must make most of it
xcs1 dp b1p cap_cmim w=7.75u l=7.75u
xcs2 dn b1n cap_cmim w=7.75u l=7.75u
xcg1 b1p vss cap_cmim w=3.16u l=3.16u
xcg2 b1n vss cap_cmim w=3.16u l=3.16u
* the low bias resistance damps the nearly lossless input, without which mu falls below 1 near 20 ghz
xrb1 vdd b1p vss rppd w=2u l=2u b=0
xrb2 vdd b1n vss rppd w=2u l=2u b=0

* stage 1, 2.75 mA into tank3
* self-heating off: its thermal node stalls the transient at the swing peaks, and its time
* constant is microseconds, far beyond any run here
xq1p c1p b1p e1 vss npn13G2 Nx=2 selft=0
xq1n c1n b1n e1 vss npn13G2 Nx=2 selft=0
xcn1p b1p c1n cap_cmim w=1.53u l=1.53u
xcn1n b1n c1p cap_cmim w=1.53u l=1.53u
xtail1 e1 bias vss vss sg13_lv_nmos w=352u l=0.5u ng=44
* tunes tank3 to 25.7 ghz with the device capacitance
xct1 c1p c1n cap_cmim w=4.66u l=4.66u

* stage 2, 2.75 mA into the balun, bases at vdd through the tank3 tap
xq2p c2p c1p e2 vss npn13G2 Nx=2 selft=0
xq2n c2n c1n e2 vss npn13G2 Nx=2 selft=0
xcn2p c1p c2n cap_cmim w=1.53u l=1.53u
xcn2n c1n c2p cap_cmim w=1.53u l=1.53u
xtail2 e2 bias vss vss sg13_lv_nmos w=352u l=0.5u ng=44
* tunes the loaded balun primary to 26 ghz
xct2 c2p c2n cap_cmim w=6.50u l=6.50u
.ends
