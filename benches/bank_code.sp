bank and trim capacitance per code at 9 ghz, at vdd and vdd + 20 mv, and against vref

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

* code pins through 1 kohm
vcode0 code0_source 0 0
vcode1 code1_source 0 0
vcode2 code2_source 0 0
vcode3 code3_source 0 0
vcode4 code4_source 0 0
vband band_source 0 0
vtrim0 trim0_source 0 0
vtrim1 trim1_source 0 0
vtrim2 trim2_source 0 0
rcode0 code0_source code0 1k
rcode1 code1_source code1 1k
rcode2 code2_source code2 1k
rcode3 code3_source code3 1k
rcode4 code4_source code4 1k
rband band_source band 1k
rtrim0 trim0_source trim0 1k
rtrim1 trim1_source trim1 1k
rtrim2 trim2_source trim2 1k

* bank on the secondary, driven differentially through 50 ohm
vgp gp_source 0 dc 0.85 ac 0.5
vgn gn_source 0 dc 0.85 ac 0.5 180
rgp gp_source gp 50
rgn gn_source gn 50
xbank gp gn code0 code1 code2 code3 code4 band vref vdd vss bank

* trim on the drains, driven differentially through 50 ohm
vdp dp_source 0 dc {vdd} ac 0.5
vdn dn_source 0 dc {vdd} ac 0.5 180
rdp dp_source dp 50
rdn dn_source dn 50
xtrim dp dn trim0 trim1 trim2 vref vdd vss trim

.control
set omega = 5.654867e10
op
let supply = v(vdd)
set supply = "$&supply"
let bank_level = v(xbank.bias0)
let trim_level = v(xtrim.bias2)
set bank_level = "$&bank_level"
set trim_level = "$&trim_level"

setplot new
set store = $curplot
let bank_c = vector(128) * 0
let bank_q = vector(128) * 0
let trim_c = vector(16) * 0

* bank: index = 64 step + 32 band + code
foreach step 0 1
  let level = $supply + 0.02 * $step
  set level = "$&level"
  alter vdd dc = $level
  alter vdp dc = $level
  alter vdn dc = $level
  foreach band 0 1
    alter vband dc = $band * $level
    foreach b4 0 1
      alter vcode4 dc = $b4 * $level
      foreach b3 0 1
        alter vcode3 dc = $b3 * $level
        foreach b2 0 1
          alter vcode2 dc = $b2 * $level
          foreach b1 0 1
            alter vcode1 dc = $b1 * $level
            foreach b0 0 1
              alter vcode0 dc = $b0 * $level
              ac lin 1 9e9 9e9
              let index = 64 * $step + 32 * $band + 16 * $b4 + 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0
              set index = "$&index"
              let y = -i(vgp) / (v(gp) - v(gn))
              let {$store}.bank_c[$index] = imag(y) / $omega * 1e15
              let {$store}.bank_q[$index] = imag(y) / real(y)
              destroy $curplot
            end
          end
        end
      end
    end
  end
end

* trim: index = 8 step + code
alter vband dc = 0
foreach step 0 1
  let level = $supply + 0.02 * $step
  set level = "$&level"
  alter vdd dc = $level
  alter vdp dc = $level
  alter vdn dc = $level
  foreach t2 0 1
    alter vtrim2 dc = $t2 * $level
    foreach t1 0 1
      alter vtrim1 dc = $t1 * $level
      foreach t0 0 1
        alter vtrim0 dc = $t0 * $level
        ac lin 1 9e9 9e9
        let index = 8 * $step + 4 * $t2 + 2 * $t1 + $t0
        set index = "$&index"
        let y = -i(vdp) / v(dp)
        let {$store}.trim_c[$index] = imag(y) / $omega * 1e15
        destroy $curplot
      end
    end
  end
end

* reference with every switch on
alter vdd dc = $supply
alter vdp dc = $supply
alter vdn dc = $supply
alter vcode0 dc = $supply
alter vcode1 dc = $supply
alter vcode2 dc = $supply
alter vcode3 dc = $supply
alter vcode4 dc = $supply
alter vband dc = 0
alter vtrim0 dc = $supply
alter vtrim1 dc = $supply
alter vtrim2 dc = $supply
op
let vref_on = v(vref)
set vref_on = "$&vref_on"
destroy $curplot

* off-state capacitance against vref, every switch off in band 1
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vband dc = $supply
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
op
let vref_off = v(vref)
set vref_off = "$&vref_off"
destroy $curplot
setplot $store
let bank_off = vector(2) * 0
let trim_off = vector(2) * 0
foreach step 0 1
  let level = 0.9 + 0.02 * $step
  set level = "$&level"
  alter vref_source dc = $level
  ac lin 1 9e9 9e9
  let y = -i(vgp) / (v(gp) - v(gn))
  let {$store}.bank_off[$step] = imag(y) / $omega * 1e15
  let y = -i(vdp) / v(dp)
  let {$store}.trim_off[$step] = imag(y) / $omega * 1e15
  destroy $curplot
end

setplot $store
let band0 = bank_c[0,31]
let band1 = bank_c[32,63]
let nominal = bank_c[0,63]
let raised = bank_c[64,127]
let steps0 = bank_c[1,31] - bank_c[0,30]
let steps1 = bank_c[33,63] - bank_c[32,62]
let span0 = bank_c[31] - bank_c[0]
let span1 = bank_c[63] - bank_c[32]
let bank_span_ff = (span0 + span1 - abs(span0 - span1)) / 2
let band_step_ff = bank_c[0] - bank_c[32]
let bank_lsb_min_ff = min(vecmin(steps0), vecmin(steps1))
let bank_lsb_max_ff = max(vecmax(steps0), vecmax(steps1))
let bank_cmin_ff = bank_c[32]
let bank_cmax_ff = bank_c[31]
let bank_q_min = vecmin(bank_q[0,63])
let bank_dcdv_ff_per_v = vecmax(abs(raised - nominal)) / 0.02

let trim_steps = trim_c[1,7] - trim_c[0,6]
let trim_lsb_min_ff = vecmin(trim_steps)
let trim_lsb_max_ff = vecmax(trim_steps)
let trim_span_ff = trim_c[7] - trim_c[0]
let trim_cmin_ff = trim_c[0]
let trim_dcdv_ff_per_v = vecmax(abs(trim_c[8,15] - trim_c[0,7])) / 0.02

echo "bank_span_ff = $&bank_span_ff"
echo "band_step_ff = $&band_step_ff"
echo "bank_lsb_min_ff = $&bank_lsb_min_ff"
echo "bank_lsb_max_ff = $&bank_lsb_max_ff"
echo "bank_cmin_ff = $&bank_cmin_ff"
echo "bank_cmax_ff = $&bank_cmax_ff"
echo "bank_q_min = $&bank_q_min"
echo "bank_dcdv_ff_per_v = $&bank_dcdv_ff_per_v"
echo "trim_lsb_min_ff = $&trim_lsb_min_ff"
echo "trim_lsb_max_ff = $&trim_lsb_max_ff"
echo "trim_span_ff = $&trim_span_ff"
echo "trim_cmin_ff = $&trim_cmin_ff"
echo "trim_dcdv_ff_per_v = $&trim_dcdv_ff_per_v"
let bank_dcdvref = (bank_off[1] - bank_off[0]) / 0.02
let trim_dcdvref = (trim_off[1] - trim_off[0]) / 0.02
echo "bank_dcdvref_ff_per_v = $&bank_dcdvref"
echo "trim_dcdvref_ff_per_v = $&trim_dcdvref"
echo "vref_v = $vref_on"
echo "vref_off_v = $vref_off"
echo "bank_node_v = $bank_level"
echo "trim_node_v = $trim_level"
.endc

.end
