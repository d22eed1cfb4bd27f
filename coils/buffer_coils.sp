.subckt tank3 a b ct
* 800 pH differential, halves coupled at 0.3, series r sets q 10 at 26 ghz
l1 a n1 307.69p
r1 n1 ct 6.535
l2 ct n2 307.69p
r2 n2 b 6.535
k12 l1 l2 0.3
.ends

.subckt balun a b ct out gnd
* 600 pH centre-tapped primary, 300 pH secondary, q 10 at 26 ghz
lp1 a n1 230.77p
rp1 n1 ct 4.901
lp2 ct n2 230.77p
rp2 n2 b 4.901
ls out n3 300p
rs n3 gnd 4.901

* each half couples at 0.6047, so the differential primary couples at 0.75
kpp lp1 lp2 0.3
kp1 lp1 ls 0.6047
kp2 lp2 ls 0.6047
.ends
