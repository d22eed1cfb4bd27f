.subckt tank3 a b ct
* 1.2 nH differential, halves coupled at 0.3, series r sets q 10 at 26 ghz
* the larger coil holds more of the third harmonic at the band edges once the corners detune it
l1 a n1 461.54p
r1 n1 ct 9.802
l2 ct n2 461.54p
r2 n2 b 9.802
k12 l1 l2 0.3
.ends

.subckt balun a b ct out gnd
* 400 pH centre-tapped primary, 200 pH secondary, q 10 at 26 ghz
* the small primary keeps the fundamental off the output, and the 2:1 ratio still
* presents about 100 ohm to stage 2
lp1 a n1 153.85p
rp1 n1 ct 3.267
lp2 ct n2 153.85p
rp2 n2 b 3.267
ls out n3 200p
rs n3 gnd 3.267

* each half couples at 0.6047, so the differential primary couples at 0.75
kpp lp1 lp2 0.3
kp1 lp1 ls 0.6047
kp2 lp2 ls 0.6047
.ends
