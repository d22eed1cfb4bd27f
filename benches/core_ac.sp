core common-mode tank at the band centres, trim 0 and 7

.include spice/core.sp
.include spice/buffer.sp
.include spice/core_wires.sp
.include spice/lo_core.sp
.include coils/transformer.sp
.include coils/buffer_coils.sp

* supply and static pins, code 16
vdd vdd 0 {vdd}
ven en 0 {vdd}
.param bandsel=0 trimsel=0
vband band 0 {bandsel * vdd}
vcode4 code4 0 {vdd}
vtrim trim 0 {trimsel * vdd}

* core and the buffer that loads its drains
xcore dp dn en band 0 0 0 0 code4 trim trim trim vdd 0 lo_core
xbuf dp dn c1p c1n c2p c2n en vdd 0 buffer
xtank3 c1p c1n vdd tank3
xbalun c2p c2n vdd rf_out 0 balun
rload rf_out 0 50

* test currents: differential, then common mode into both drains
idiff dn dp dc 0 ac 1
icmp 0 dp dc 0 ac 0
icmn 0 dn dc 0 ac 0

.control
foreach band 0 1
  foreach trim 0 1
    alterparam bandsel = $band
    alterparam trimsel = $trim
    reset
    alter idiff acmag = 1
    alter icmp acmag = 0
    alter icmn acmag = 0
    ac lin 3401 6e9 40e9
    let zd = mag(v(dp) - v(dn))
    meas ac f0 max_at zd from=6e9 to=11e9
    meas ac fh max_at zd from=18e9 to=40e9
    set f0v = "$&f0"
    let hratio = fh / f0
    set hratiov = "$&hratio"
    alter idiff acmag = 0
    alter icmp acmag = 1
    alter icmn acmag = 1
    ac lin 1201 12e9 24e9
    let zc = mag(v(dp))
    meas ac fcm max_at zc
    * the share of the injected 2 A that returns through the feed coil and header
    let supply = mag(i(l.xcore.xfeed.l1)) / 2
    let f2 = 2 * $f0v
    set f2v = "$&f2"
    meas ac share find supply at=$f2v
    let ratio = fcm / $f0v
    let code = $trim * 7
    echo "fcm_ratio_b{$band}_t{$&code} = $&ratio"
    echo "fh_ratio_b{$band}_t{$&code} = $hratiov"
    echo "supply_share_b{$band}_t{$&code} = $&share"
  end
end
.endc
.end
