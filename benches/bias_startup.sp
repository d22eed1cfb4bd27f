pair bias and switch-node reference from a dead supply

.include spice/bias.sp
.include spice/pair.sp

* supply ramps from zero in 1 us, enable held low so only the bias runs
vdd vdd 0 pwl(0 0 1u {vdd})
ven en 0 0
xpair dp dn gp gn sct pct_sw vref en vdd 0 pair
* gates as the secondary presents them: a dc path through the coil to sct
rgp gp sct 1
rgn gn sct 1
cgp gp 0 150f
cgn gn 0 150f
rdp dp 0 1meg
rdn dn 0 1meg

.save v(sct) v(vref) i(vdd)
.tran 50n 400u
.control
run
meas tran vb_end find v(sct) at=399u
meas tran vref_end find v(vref) at=399u
let vb90 = 0.9 * vb_end
meas tran t_vb when v(sct)=vb90 rise=1
* the core must not be enabled before the bias has settled to within 1%
let vb99 = 0.99 * vb_end
meas tran t_vb99 when v(sct)=vb99 rise=1
let vr90 = 0.9 * vref_end
meas tran t_vref when v(vref)=vr90 rise=1
let supply_ua = -i(vdd) * 1e6
meas tran supply_end find supply_ua at=399u
let t_vb_us = t_vb * 1e6
let t_vb99_us = t_vb99 * 1e6
let t_vref_us = t_vref * 1e6
echo "bias_vb_v = $&vb_end"
echo "bias_vref_v = $&vref_end"
echo "bias_supply_ua = $&supply_end"
echo "bias_t90_us = $&t_vb_us"
echo "bias_t99_us = $&t_vb99_us"
echo "vref_t90_us = $&t_vref_us"
.endc
.end
