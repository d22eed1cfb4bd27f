buffer tail reference from a dead supply

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include spice/buffer.sp
.include coils/buffer_coils.sp

.param vdd=1.2

* supply ramps from zero in 10 us with enable tied high, drains idle at the supply
vdd vdd 0 pwl(0 0 10u {vdd})
vss vss 0 0
ren vdd en 1k
rp vdd dp 50
rn vdd dn 50

* coil taps on their own source, so its current is the two tails
vcoil coil 0 pwl(0 0 10u {vdd})
xbuf dp dn c1p c1n c2p c2n en vdd vss buffer
xtank3 c1p c1n coil tank3
xbalun c2p c2n coil rf_out vss balun
rload rf_out vss 50

.options method=gear reltol=1e-4
.save v(vdd) v(xbuf.g) v(xbuf.bias1) v(xbuf.bias2) i(vcoil) @n.xbuf.xm2.nsg13_lv_nmos[ids]

.control
tran 10n 20u
let last = length(time) - 1
let ref = @n.xbuf.xm2.nsg13_lv_nmos[ids][last] * 1e6
let tails = -i(vcoil)[last] * 1e3
echo "buffer_ref_ua = $&ref"
echo "buffer_tail_ma = $&tails"
.endc

.end
