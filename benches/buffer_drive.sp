buffer third harmonic into 50 ohm at the low, centre and high fundamental

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.include spice/buffer.sp
.include coils/buffer_coils.sp

.param vdd=1.2
.param f0=8.63e9
* drain waveform as the core gives it at tt: fundamental and a small third in antiphase, second in common mode
.param a1=0.25 a3=0.005 a2=0.02

vdd vdd 0 {vdd}
vss vss 0 0
ven en_source 0 {vdd}
ren en_source en 1k

* oscillator drains through 50 ohm a side
vp1 p1 0 dc {vdd} ac 0.5 sin({vdd} {a1} {f0})
vp3 p3 p1 sin(0 {a3} {3 * f0})
vp2 p2 p3 sin(0 {a2} {2 * f0} 0 0 90)
rp p2 dp 50
vn1 n1 0 dc {vdd} ac -0.5 sin({vdd} {-a1} {f0})
vn3 n3 n1 sin(0 {-a3} {3 * f0})
vn2 n2 n3 sin(0 {a2} {2 * f0} 0 0 90)
rn n2 dn 50

* buffer with its coils and load
xbuf dp dn c1p c1n c2p c2n en vdd vss buffer
xtank3 c1p c1n vdd tank3
xbalun c2p c2n vdd rf_out vss balun
rload rf_out vss 50

.options method=gear reltol=1e-4
.save v(rf_out) v(c1p) v(c1n) v(c2p) v(c2n) v(xbuf.e1) v(xbuf.e2) v(vdd) i(vdd) v(dp) i(vp1)

.control
set names = ( low mid high )
set h3_worst = 100
set h1_rej_worst = 1000
set h2_rej_worst = 1000
set power_worst = 0
set vce_worst = 0
let index = 1

* settle for 5 ns, then take harmonics over the last 10 periods
foreach frequency 8.08e9 8.63e9 9.17e9
  alterparam f0 = $frequency
  reset
  tran 0.5p 5n 0 0.5p
  linearize v(rf_out) v(c1p) v(c1n) v(c2p) v(c2n) v(xbuf.e1) v(xbuf.e2) v(vdd) i(vdd)
  let last = length(time) - 1
  let first = last - floor(10 / ($frequency * 0.5e-12))
  let t = time[first, last]
  let out = v(rf_out)[first, last]
  let omega = 2 * pi * $frequency
  let dbm = vector(3)
  let harmonic = 1
  while harmonic le 3
    let re = 2 * mean(out * cos(harmonic * omega * t))
    let im = 2 * mean(out * sin(harmonic * omega * t))
    let dbm[harmonic - 1] = 10 * log10((re^2 + im^2) / (2 * 50) / 1e-3)
    let harmonic = harmonic + 1
  end
  let h3 = dbm[2]
  let h1_rej = dbm[2] - dbm[0]
  let h2_rej = dbm[2] - dbm[1]
  let power = -mean(i(vdd)[first, last] * v(vdd)[first, last]) * 1e3
  set name = $names[$&index]
  echo "h3_dbm_$name = $&h3"

  * every npn over the whole run, start included
  * the drive steps on at full swing, which overshoots more than a growing oscillation
  let vce = vector(4)
  let vce[0] = vecmax(v(c1p) - v(xbuf.e1))
  let vce[1] = vecmax(v(c1n) - v(xbuf.e1))
  let vce[2] = vecmax(v(c2p) - v(xbuf.e2))
  let vce[3] = vecmax(v(c2n) - v(xbuf.e2))
  let vce_max = vecmax(vce)

  if h3 lt $h3_worst
    set h3_worst = "$&h3"
  end
  if h1_rej lt $h1_rej_worst
    set h1_rej_worst = "$&h1_rej"
  end
  if h2_rej lt $h2_rej_worst
    set h2_rej_worst = "$&h2_rej"
  end
  if power gt $power_worst
    set power_worst = "$&power"
  end
  if vce_max gt $vce_worst
    set vce_worst = "$&vce_max"
  end
  let index = index + 1
end

echo "h3_dbm = $h3_worst"
echo "h1_rej_db = $h1_rej_worst"
echo "h2_rej_db = $h2_rej_worst"
echo "buffer_mw = $power_worst"
echo "npn_vce_max_v = $vce_worst"

* input capacitance per drain in differential drive
* reset first, because an ac run straight after a transient keeps part of its state
reset
ac lin 1 9e9 9e9
let y = -i(vp1) / v(dp)
let cin = imag(y) / (2 * pi * 9e9) * 1e15
echo "cin_ff = $&cin"
.endc

.end
