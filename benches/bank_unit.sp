bank and trim unit admittance at 9.5 ghz, on and off, and switch stress at full swing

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
xshift vref vnode vdd vss bank_shift
xbank_biasp bank_bias code vnode vdd sg13_lv_pmos w=0.3u l=0.13u
xbank_biasn bank_bias code vss vss sg13_lv_nmos w=0.3u l=0.13u
xtrim_shift vref trim_vnode vdd vss trim_shift
xtrim_biasp trim_bias code trim_vnode vdd sg13_lv_pmos w=0.3u l=0.13u
xtrim_biasn trim_bias code vss vss sg13_lv_nmos w=0.3u l=0.13u

* bank unit on the secondary, driven differentially through 50 ohm
* the transient swing is 1 v a side, twice the largest drain amplitude
vgp gp_source 0 dc 0.97 ac 0.5 sin(0.97 1.0 9e9)
vgn gn_source 0 dc 0.97 ac 0.5 180 sin(0.97 -1.0 9e9)
rgp gp_source gp 50
rgn gn_source gn 50
* a unit's gate feed and divider, as the bank has one for each bit
xdivide code bank_tap vss rppd w=0.5u l=20u b=0
xhold bank_tap vss vss rppd w=0.5u l=640u b=0
xgate bank_tap bank_gate vss rppd w=0.5u l=40u b=0
xbank gp gn bank_gate bank_bias vss bank_unit

* trim unit on a drain, driven through 50 ohm at the largest drain amplitude
vdp dp_source 0 dc {vdd} ac 1 sin({vdd} 0.5 9e9)
rdp dp_source dp 50
* a trim unit with the gate feed and divider its bit has
xtrim_divide code trim_tap vss rppd w=0.5u l=20u b=0
xtrim_hold trim_tap vss vss rppd w=0.5u l=640u b=0
xtrim_gate trim_tap trim_gate vss rppd w=0.5u l=40u b=0
xtrim dp trim_gate trim_bias vss trim_unit

* band element and largest trim element, for the stress runs only
* 10 ohm sources, so the large elements still see the full swing
vbp bp_source 0 dc 0.97 sin(0.97 1.0 9e9)
vbn bn_source 0 dc 0.97 sin(0.97 -1.0 9e9)
rbp bp_source bp 10
rbn bn_source bn 10
xband_gate bank_tap band_gate vss rppd w=0.5u l=40u b=0
xband bp bn band_gate bank_bias vss bank_band
vqp qp_source 0 dc {vdd} sin({vdd} 0.5 9e9)
rqp qp_source qp 10
xquad_gate trim_tap quad_gate vss rppd w=0.5u l=40u b=0
xquad qp quad_gate trim_bias vss trim_quad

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

* switch stress at full swing: off with vref high and low, then on
define pairmax(first, second, third) (abs(first - second) + abs(second - third) + abs(third - first)) / 2
define larger(first, second) (first + second + abs(first - second)) / 2
define smaller(first, second) (first + second - abs(first - second)) / 2
op
let supply = v(vdd)
set supply = "$&supply"
setplot new
set store = $curplot
let bank_vmax = 0
let trim_vmax = 0
let node_min = 10
foreach run 1 2 3
  if $run = 1
    alter vcode dc = 0
    alter vref_source dc = 0.9
  end
  if $run = 2
    alter vref_source dc = 0.75
  end
  if $run = 3
    alter vcode dc = $supply
    alter vref_source dc = 0.9
  end
  tran 2p 6n 4n
  let bank_stress = larger(pairmax(v(xbank.np), v(xbank.nn), v(bank_gate)), larger(pairmax(v(xbank.np), v(bank_gate), 0), pairmax(v(xbank.nn), v(bank_gate), 0)))
  let band_stress = larger(pairmax(v(xband.np), v(xband.nn), v(band_gate)), larger(pairmax(v(xband.np), v(band_gate), 0), pairmax(v(xband.nn), v(band_gate), 0)))
  let bank_stress = larger(bank_stress, band_stress)
  let trim_stress = larger(pairmax(v(xtrim.node), v(trim_gate), 0), pairmax(v(xquad.node), v(quad_gate), 0))
  let lowest = smaller(smaller(v(xbank.np), v(xbank.nn)), smaller(v(xband.np), v(xband.nn)))
  let lowest = smaller(lowest, smaller(v(xtrim.node), v(xquad.node)))
  meas tran bank_run_max max bank_stress from=5n to=6n
  meas tran trim_run_max max trim_stress from=5n to=6n
  meas tran node_run_min min lowest from=5n to=6n
  let {$store}.bank_vmax = larger({$store}.bank_vmax, bank_run_max)
  let {$store}.trim_vmax = larger({$store}.trim_vmax, trim_run_max)
  let {$store}.node_min = smaller({$store}.node_min, node_run_min)
  destroy $curplot
end
setplot $store
let switch_vmax = larger(bank_vmax, trim_vmax)
echo "bank_switch_vmax_v = $&bank_vmax"
echo "trim_switch_vmax_v = $&trim_vmax"
echo "switch_vmax_v = $&switch_vmax"
echo "switch_node_min_v = $&node_min"
.endc

.end
