bank and trim unit admittance at 9.5 ghz, on and off

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include spice/bank.sp
.include spice/trim.sp

.param vdd=1.2

* supply and filtered reference
vdd vdd 0 {vdd}
vss vss 0 0
vref_source vref_source 0 0.9
xref_filter vref_source vref vss rppd w=0.5u l=960u b=0
xref_hold vref vss cap_cmim w=115u l=115u

* switch drive through 1 kohm
vcode code_source 0 {vdd}
rcode code_source code 1k

* node bias, as each bit has it
xbank_biasp bank_bias code vref vdd sg13_lv_pmos w=0.3u l=0.13u
xbank_biasn bank_bias code vss vss sg13_lv_nmos w=0.3u l=0.13u
xtrim_biasp trim_bias code vref vdd sg13_lv_pmos w=0.3u l=0.13u
xtrim_biasn trim_bias code vss vss sg13_lv_nmos w=0.3u l=0.13u

* bank unit on the secondary, driven differentially through 50 ohm
vgp gp_source 0 dc 0.85 ac 0.5 sin(0.85 1.5 9e9)
vgn gn_source 0 dc 0.85 ac 0.5 180 sin(0.85 -1.5 9e9)
rgp gp_source gp 50
rgn gn_source gn 50
* a unit's gate feed, as the bank has one for each bit
xgate code bank_gate vss rppd w=0.5u l=20u b=0
xbank gp gn bank_gate bank_bias vss bank_unit

* trim unit on a drain, driven through 50 ohm
vdp dp_source 0 dc {vdd} ac 1 sin({vdd} 0.9 9e9)
rdp dp_source dp 50
* a trim unit with the gate feed its bit has
xtrim_gate code trim_gate vss rppd w=0.5u l=40u b=0
xtrim dp trim_gate trim_bias vss trim_unit

.control
set omega = 5.969026e10

ac lin 1 9.5e9 9.5e9
let ybank = -i(vgp) / (v(gp) - v(gn))
let ytrim = -i(vdp) / v(dp)
let bank_c_on = imag(ybank) / $omega * 1e15
let bank_q = imag(ybank) / real(ybank)
let trim_c_on = imag(ytrim) / $omega * 1e15
let trim_q = imag(ytrim) / real(ytrim)
set bank_c_on = "$&bank_c_on"
set bank_q_on = "$&bank_q"
set trim_c_on = "$&trim_c_on"
set trim_q_on = "$&trim_q"

alter vcode dc = 0
ac lin 1 9.5e9 9.5e9
let ybank = -i(vgp) / (v(gp) - v(gn))
let ytrim = -i(vdp) / v(dp)
let bank_c_off = imag(ybank) / $omega * 1e15
let bank_q_off = imag(ybank) / real(ybank)
let trim_c_off = imag(ytrim) / $omega * 1e15
let trim_q_off = imag(ytrim) / real(ytrim)
let bank_ratio = $bank_c_on / bank_c_off
let trim_ratio = $trim_c_on / trim_c_off
let bank_qr = $bank_q_on * (bank_ratio - 1)
let trim_qr = $trim_q_on * (trim_ratio - 1)

echo "bank_c_on_ff = $bank_c_on"
echo "bank_c_off_ff = $&bank_c_off"
echo "bank_q_on = $bank_q_on"
echo "bank_q_off = $&bank_q_off"
echo "bank_ratio = $&bank_ratio"
echo "bank_qr = $&bank_qr"
echo "trim_c_on_ff = $trim_c_on"
echo "trim_c_off_ff = $&trim_c_off"
echo "trim_q_on = $trim_q_on"
echo "trim_q_off = $&trim_q_off"
echo "trim_ratio = $&trim_ratio"
echo "trim_qr = $&trim_qr"

* full swing on the off units with the reference at its lowest
alter vref_source dc = 0.8
tran 2p 3n 1n
let bank_low = (v(xbank.np) + v(xbank.nn) - abs(v(xbank.np) - v(xbank.nn))) / 2
let bank_vgs = v(bank_gate) - bank_low
meas tran bank_off_node_min_v min bank_low from=2n to=3n
meas tran bank_off_vgs_max_v max bank_vgs from=2n to=3n
meas tran trim_off_node_min_v min v(xtrim.node) from=2n to=3n
let trim_low = (v(xtrim.node) - abs(v(xtrim.node))) / 2
let trim_vgs = v(trim_gate) - trim_low
meas tran trim_off_vgs_max_v max trim_vgs from=2n to=3n
.endc

.end
