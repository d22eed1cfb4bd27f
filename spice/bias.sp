.subckt bias sct vref vdd vss

* threshold-referenced core
* the rppd carries vb/r and m1 runs at four times that current, so the current density
* follows vgs/r, which holds the hv gm within a few percent because vgs and r both rise at ss_cold
* m1 is 2u, one hundred and fortieth of a 280u side
xm1 d1 vb vss vss sg13_hv_nmos w=2u l=0.45u ng=1
* 1.4u puts d1 near vb at ss_cold, so p1 and p3 share one triode drop at 1.08 v, and gives
* dvg/dvdd of -0.02 there; 1.35u gave -0.003 but held the bias 6 mv lower with slow mos at 85 c,
* 1.5u gives -0.05, and 1.8u latches the core at the rail
xm2 e d1 vss vss sg13_hv_nmos w=1.4u l=0.45u ng=1
xrt vb vt vss rppd w=0.5u l=20.7u b=0
xrb vt vss vss rppd w=0.5u l=200u b=0

* mirror, drains of p1 and p3 at about vb so the 4:1 ratio holds in triode at 1.08 v
xp1a d1 eg vdd vdd sg13_lv_pmos w=40u l=1u
xp1b d1 eg vdd vdd sg13_lv_pmos w=40u l=1u
xp1c d1 eg vdd vdd sg13_lv_pmos w=40u l=1u
xp1d d1 eg vdd vdd sg13_lv_pmos w=40u l=1u
xp2a e e vdd vdd sg13_lv_pmos w=40u l=1u
xp2b e e vdd vdd sg13_lv_pmos w=40u l=1u
xp3 vb e vdd vdd sg13_lv_pmos w=40u l=1u

* compensation
* miller across m1 with a nulling resistor; the rc on p1's gate slows the positive path through p1
xrz vb vz vss rppd w=0.5u l=10u b=0
xcc vz d1 cap_cmim w=36u l=36u
xrg e eg vss rppd w=0.5u l=200u b=0
xcg eg vdd cap_cmim w=25u l=25u

* start-up, off once the mirror carries current
xpx x e vdd vdd sg13_lv_pmos w=5u l=1u
xnx x vdd vss vss sg13_lv_nmos w=0.5u l=40u
xpst st x vdd vdd sg13_lv_pmos w=0.5u l=2u
xnst st x vss vss sg13_lv_nmos w=0.5u l=2u
xnk e st vss vss sg13_lv_nmos w=0.5u l=4u

* gate bias filter, about 3.2 khz at tt
* a corner well under 10 khz, because at 6.4 khz m1 flicker and this resistor left 15 nv at 100 khz on sct
xrf vb vbf vss rppd w=0.5u l=3230u b=0
xcf vbf vss cap_cmim w=141u l=141u
* series element to sct, about 20 ohm; its white noise reaches both gates through the common-gate
* sensitivity, and the secondary's common-mode tank with the filter capacitor lies near 3 GHz, far
* below 2 f0, so it needs no more
xri vbf sct vss rppd w=10u l=0.5u b=0

* switch-node reference, 0.9 of vb from the core resistor tap
xrv vt vref vss rppd w=0.5u l=1200u b=0
xcv vref vss cap_cmim w=82u l=82u
.ends
