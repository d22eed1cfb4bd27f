core small-signal loop gain, with the loop broken at the pair's gates

.include spice/pair.sp
.include spice/bank.sp
.include spice/trim.sp
.include spice/cdm.sp
.include spice/decap.sp
.include spice/core_wires.sp
.include spice/buffer.sp
.include coils/transformer.sp
.include coils/buffer_coils.sp

* supply and static pins, trim 4; band and code set below
.param band=0 low=1 msb=1
vdd vdd 0 {vdd}
ven en 0 {vdd}
vband band 0 {band * vdd}
vlow low 0 {low * vdd}
vmsb msb 0 {msb * vdd}
vtrim2 trim2 0 {vdd}
vtrim0 trim0 0 0

* core with the loop broken between secondary and gates
xpair dp dn ta tb sct pct_sw vref en vdd 0 pair
xtf dp dn pct sp sn sct transformer
xbank sp sn low low low low msb band vref vdd 0 bank
xtrim dp dn trim0 trim0 trim2 vref vdd 0 trim
xcdm dp dn cdm
xfeed pct_sw pct feed_coil
xdecap pct ret decap
xret ret 0 tap_return
xwires dp dn sp sn pct 0 core_wires
xbuf dp dn c1p c1n c2p c2n en vdd 0 buffer
xtank3 c1p c1n vdd tank3
xbalun c2p c2n vdd rf_out 0 balun
rload rf_out 0 50

* replica gate load on the secondary: a second pair with its drains held at vdd
* note that this counts each gate-drain overlap once, not with the drain swing
xload vdd vdd sp sn lsct vdd lvref 0 vdd 0 pair

* drive at the pair gates, riding on the filtered bias
va ta sct dc 0 ac 0.5
vb tb sct dc 0 ac -0.5

* differential test current for the tank impedance, off in the loop runs
iz dn dp dc 0 ac 0

.control
* band 0 code 31, band 0 code 16, band 1 code 16, band 1 code 0
foreach case 0 1 2 3
  if $case = 0
    alterparam band = 0
    alterparam low = 1
    alterparam msb = 1
    set name = b0_c31
  end
  if $case = 1
    alterparam low = 0
    set name = b0_c16
  end
  if $case = 2
    alterparam band = 1
    set name = b1_c16
  end
  if $case = 3
    alterparam msb = 0
    set name = b1_c0
  end
  reset
  alter iz acmag = 0
  alter va acmag = 0.5
  alter vb acmag = -0.5
  ac lin 1401 5e9 12e9
  let loop = v(sp) - v(sn)
  let loopmag = mag(loop)
  let loopph = cph(loop)
  meas ac f_loop when loopph=0 cross=1
  meas ac gain find loopmag when loopph=0 cross=1
  let f_ghz = f_loop / 1e9
  echo "loop_gain_$name = $&gain"
  echo "loop_freq_$name = $&f_ghz"
  set floop = "$&f_loop"

  * tank impedance and its noise current at the loop frequency, pair gates at ac ground
  alter va acmag = 0
  alter vb acmag = 0
  alter iz acmag = 1
  ac lin 1 $floop $floop
  let zmag = mag(v(dp) - v(dn))
  echo "tank_ohm_$name = $&zmag"
  set zv = "$&zmag"
  noise v(dp,dn) va lin 1 $floop $floop
  let density = onoise_spectrum^2 / $zv^2
  echo "tank_noise_a2hz_$name = $&density"
end
.endc
.end
