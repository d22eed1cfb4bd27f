buffer mu-factor from the drains to rf_out, 1 to 60 ghz

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include spice/buffer.sp
.include coils/buffer_coils.sp

.param vdd=1.2

vdd vdd 0 {vdd}
vss vss 0 0
ven en_source 0 {vdd}
ren en_source en 1k

* 50 ohm ports on both drains and on rf_out, which is also the load
vport1 dp 0 dc {vdd} ac 1 portnum 1 z0 50
vport2 dn 0 dc {vdd} ac 0 portnum 2 z0 50
vport3 rf_out 0 dc 0 ac 0 portnum 3 z0 50

* buffer with its coils
xbuf dp dn c1p c1n c2p c2n en vdd vss buffer
xtank3 c1p c1n vdd tank3
xbalun c2p c2n vdd rf_out vss balun

.control
sp lin 237 1e9 60e9

* differential mode of ports 1 and 2 (100 ohm) against port 3
* the common mode stays terminated in its own 25 ohm
let sdd = (s_1_1 - s_1_2 - s_2_1 + s_2_2) / 2
let sdo = (s_1_3 - s_2_3) / sqrt(2)
let sod = (s_3_1 - s_3_2) / sqrt(2)
let soo = s_3_3

* edwards-sinsky mu, above 1 exactly where that two-port is unconditionally stable
let delta = sdd * soo - sdo * sod
let mu_dm = (1 - mag(sdd)^2) / (mag(soo - delta * conj(sdd)) + mag(sdo * sod))

* common mode of ports 1 and 2 (25 ohm) against port 3, the differential mode in its 100 ohm
let scc = (s_1_1 + s_1_2 + s_2_1 + s_2_2) / 2
let sco = (s_1_3 + s_2_3) / sqrt(2)
let soc = (s_3_1 + s_3_2) / sqrt(2)
let delta_cm = scc * soo - sco * soc
let mu_cm = (1 - mag(scc)^2) / (mag(soo - delta_cm * conj(scc)) + mag(sco * soc))

let mu_min_dm = vecmin(mu_dm)
let mu_min_cm = vecmin(mu_cm)
let mu_min = mu_min_dm
if mu_min_cm lt mu_min_dm
  let mu_min = mu_min_cm
end
echo "mu_min_dm = $&mu_min_dm"
echo "mu_min_cm = $&mu_min_cm"
echo "mu_min = $&mu_min"
.endc

.end
