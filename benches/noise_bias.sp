gate-bias, vref and drain-feed noise with the pair's gates as load and the core's running current

.include @header@
.include @netlist@

vdd vdd 0 {vdd}
ven en 0 {vdd}
* .noise needs an input source with an ac value, and only the output densities are read
vreference reference 0 dc 0 ac 1
rreference reference 0 1k
* drains on the supply and gates on the secondary's dc path, as at the operating point
vdp dp 0 {vdd}
vdn dn 0 {vdd}
rgp gp sct 1
rgn gn sct 1
xpair dp dn gp gn sct pct_sw vref en vdd 0 pair
* the feed carries the core's running current from an ideal, noiseless sink, so v(pct_sw) is the
* feed's open-circuit noise, the series source that the drain-path sensitivity multiplies
iload pct_sw 0 dc @feed_current@

.control
set wr_singlescale
set wr_vecnames
noise v(sct) vreference dec 20 900 1.1e8
setplot noise1
wrdata @table_sct@ onoise_spectrum
noise v(vref) vreference dec 20 900 1.1e8
setplot noise3
wrdata @table_vref@ onoise_spectrum
noise v(pct_sw) vreference dec 20 900 1.1e8
setplot noise5
wrdata @table_drain@ onoise_spectrum
.endc
.end
