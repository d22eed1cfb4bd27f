maximum-step check on lossless tanks at f0 and 3 f0

.param lt=100p
.param twopi=6.283185307179586
.param c1={1/(pow(twopi*8.5e9, 2)*lt)}
.param c3={1/(pow(twopi*25.5e9, 2)*lt)}
.param dcap=1e-3

* each tank nominal, and with its capacitor 0.1% up and down
lf0n f0n 0 {lt} ic=0
cf0n f0n 0 {c1} ic=1
lf0p f0p 0 {lt} ic=0
cf0p f0p 0 {c1*(1+dcap)} ic=1
lf0m f0m 0 {lt} ic=0
cf0m f0m 0 {c1*(1-dcap)} ic=1
lh3n h3n 0 {lt} ic=0
ch3n h3n 0 {c3} ic=1
lh3p h3p 0 {lt} ic=0
ch3p h3p 0 {c3*(1+dcap)} ic=1
lh3m h3m 0 {lt} ic=0
ch3m h3m 0 {c3*(1-dcap)} ic=1

.options method=gear
.tran 0.1p 6.5n 0 @max_step@ uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata @table@ v(f0n) v(f0p) v(f0m) v(h3n) v(h3p) v(h3m)
.endc
.end
