gate bias reference: level, gm held, supply rejection, filter and noise at sct

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include spice/bias.sp

.param vdd=1.2
.csparam vdd_nominal={vdd}
.options reltol=1e-4 method=gear

* supply ramps from zero so the settled current comes from a transient
vdd vdd 0 dc {vdd} ac 1 pwl(0 0 1u {vdd})
vss vss 0 0
xbias sct vref vdd vss bias

* pair gates in common mode
cgate sct vss 340f

* per-bit inverters on vref, code low through 1 kohm
vcode code_source 0 0
rcode code_source code 1k
xinv1p node1 code vref vdd sg13_lv_pmos w=0.3u l=0.13u
xinv1n node1 code vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv2p node2 code vref vdd sg13_lv_pmos w=0.3u l=0.13u
xinv2n node2 code vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv3p node3 code vref vdd sg13_lv_pmos w=0.3u l=0.13u
xinv3n node3 code vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv4p node4 code vref vdd sg13_lv_pmos w=0.3u l=0.13u
xinv4n node4 code vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv5p node5 code vref vdd sg13_lv_pmos w=0.3u l=0.13u
xinv5n node5 code vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv6p node6 code vref vdd sg13_lv_pmos w=0.3u l=0.13u
xinv6n node6 code vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv7p node7 code vref vdd sg13_lv_pmos w=0.3u l=0.13u
xinv7n node7 code vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv8p node8 code vref vdd sg13_lv_pmos w=0.3u l=0.13u
xinv8n node8 code vss vss sg13_lv_nmos w=0.3u l=0.13u
xinv9p node9 code vref vdd sg13_lv_pmos w=0.3u l=0.13u
xinv9n node9 code vss vss sg13_lv_nmos w=0.3u l=0.13u

* current step into the core node once the filter has settled
* it lowers the core level, and the loop settles well inside 5 us while the filter tail takes far longer,
* so the overshoot is read below the value 5 us after the step
istep 0 xbias.vb pulse(0 0.2u 120u 20n 20n 1 1)

* gm probe: one pair unit at the bias with its drain on its own supply at vdd
vprobe_supply probe_drain 0 {vdd}
eprobe probe_shift 0 sct 0 1
vprobe_gate probe_gate probe_shift dc 0 ac 0
xprobe probe_drain probe_gate 0 0 sg13_hv_nmos w=10u l=0.45u ng=2

.control
set vnom = $&vdd_nominal

* settled current and core level from the supply ramp
tran 20n 130u uic
meas tran core_settled find v(xbias.vb) at=119.9u
meas tran start_settled find v(xbias.st) at=119.9u
meas tran supply_settled find i(vdd) at=119.9u
meas tran core_peak min v(xbias.vb) from=120u to=125u
meas tran core_final find v(xbias.vb) at=125u
let current_ua = -supply_settled * 1e6
let overshoot_pct = (core_peak - core_final) / (core_final - core_settled) * 100
set overshoot_pct = "$&overshoot_pct"
set core_settled = "$&core_settled"
set start_settled = "$&start_settled"
set current_ua = "$&current_ua"

* supply sweep through 1.08 v and the corner's own supply
dc vdd 1.0 1.4 0.01
let index_nominal = floor(($vnom - 1.0) / 0.01 + 0.5)
let index_upper = index_nominal + 2
let vb_nominal = v(sct)[index_nominal]
let vref_nominal = v(vref)[index_nominal]
let core_nominal = v(xbias.vb)[index_nominal]
let dvg = (v(sct)[index_upper] - vb_nominal) / 0.02
let dvref = (v(vref)[index_upper] - vref_nominal) / 0.02
let vb_low = v(sct)[8]
let dvg_low = (v(sct)[10] - vb_low) / 0.02
let state_error = abs(core_nominal - $core_settled)
set vb_nominal = "$&vb_nominal"
set vref_nominal = "$&vref_nominal"
set dvg = "$&dvg"
set dvref = "$&dvref"
set vb_low = "$&vb_low"
set dvg_low = "$&dvg_low"
set state_error = "$&state_error"

* operating point that ac and noise start from
op
let op_error = abs(v(xbias.vb) - $core_settled)
set op_error = "$&op_error"

* filter response from the core node to the filter capacitor
ac dec 50 100 1meg
let filter_db = db(v(xbias.vbf) / v(xbias.vb))
meas ac corner_hz when filter_db=-3.0103 fall=1
let corner_khz = corner_hz / 1e3
set corner_khz = "$&corner_khz"

* noise at sct with the supply as input, default sparse solver
noise v(sct) vdd lin 1 100e3 100e3
let noise_100k = onoise_spectrum * 1e9
set noise_100k = "$&noise_100k"
noise v(sct) vdd lin 1 1e6 1e6
let noise_1m = onoise_spectrum * 1e9
set noise_1m = "$&noise_1m"
noise v(sct) vdd lin 1 10e6 10e6
let noise_10m = onoise_spectrum * 1e9
set noise_10m = "$&noise_10m"

* gm of the probe unit, with the supply's ac drive taken off
alter @vdd[acmag] = 0
alter @vprobe_gate[acmag] = 1
ac lin 1 1 1
let gm_per_um = -real(i(vprobe_supply)) / 10 * 1e3
set gm_per_um = "$&gm_per_um"

* the dc sweep must sit in the state the ramp reached, the start-up must be idle,
* and the resistors must be noisy (the series element alone gives about 0.57 nv at 10 mhz)
let bad_state = ($state_error gt 5e-3) or ($op_error gt 5e-3) or ($start_settled gt 0.1) or ($noise_10m lt 0.4)
if bad_state
  echo "bias_dc: state or noise check failed, no figures"
  quit 1
end

echo "bias_vb_v = $vb_nominal"
echo "bias_vref_v = $vref_nominal"
echo "bias_gm_ms_per_um = $gm_per_um"
echo "dvg_dvdd = $dvg"
echo "dvref_dvdd = $dvref"
echo "bias_vb_1v08_v = $vb_low"
echo "dvg_dvdd_1v08 = $dvg_low"
echo "filter_corner_khz = $corner_khz"
echo "sct_noise_100khz_nv = $noise_100k"
echo "sct_noise_1mhz_nv = $noise_1m"
echo "sct_noise_10mhz_nv = $noise_10m"
echo "bias_current_ua = $current_ua"
echo "bias_step_overshoot_pct = $overshoot_pct"
.endc
.end
