model parameters: bank and trim per code, pair with its loads as a differential two-port

.include @header@
.include @netlist@
.include @root@/coils/buffer_coils.sp
.include @root@/spice/core_wires.sp

vdd vdd 0 {vdd}
ven en 0 {vdd}

* static pins through 1 kohm
vcode0 code0_drv 0 0
vcode1 code1_drv 0 0
vcode2 code2_drv 0 0
vcode3 code3_drv 0 0
vcode4 code4_drv 0 0
vband band_drv 0 0
vtrim0 trim0_drv 0 0
vtrim1 trim1_drv 0 0
vtrim2 trim2_drv 0 0
rcode0 code0_drv code0 1k
rcode1 code1_drv code1 1k
rcode2 code2_drv code2 1k
rcode3 code3_drv code3 1k
rcode4 code4_drv code4 1k
rband band_drv band 1k
rtrim0 trim0_drv trim0 1k
rtrim1 trim1_drv trim1 1k
rtrim2 trim2_drv trim2 1k

* pair with its own gate bias and vref, the floating capacitor, the buffer and the wire loads
xpair dp dn gp gn sct pct_sw vref en vdd 0 pair
xcdm dp dn cdm
xbuf dp dn c1p c1n c2p c2n en vdd 0 buffer
xtank3 c1p c1n vdd tank3
xbalun c2p c2n vdd rf_out 0 balun
rload rf_out 0 50
xwires dp dn gp gn pct_sw 0 core_wires

* ports in series with the coils' dc paths: drains from the header, gates from sct
vdp dp pct_sw dc 0 ac 0
vdn dn pct_sw dc 0 ac 0
vgp gp sct dc 0 ac 0
vgn gn sct dc 0 ac 0

* bank on its own port at the gates' level, trim at the drains' level, both from the pair's vref
xbank bp bn code0 code1 code2 code3 code4 band vref vdd 0 bank
vbp bp sct dc 0 ac 0.5
vbn bn sct dc 0 ac 0.5 180
xtrim tp tn trim0 trim1 trim2 vref vdd 0 trim
vtp tp pct_sw dc 0 ac 0.5
vtn tn pct_sw dc 0 ac 0.5 180

.control
* figures are echoed at the end, because gmin-stepping notes on stderr can split a line echoed
* between analyses
set frequency = @frequency@
setplot new
set store = $curplot
let pair = vector(8) * 0
let bank = vector(64) * 0
let trim = vector(64) * 0
op
let supply = v(vdd)
set supply = "$&supply"
destroy $curplot

* pair two-port: drains driven, then gates driven, 1 V differential each
alter vdp acmag = 0.5
alter vdn acmag = 0.5
alter vdn acphase = 180
ac lin 1 $frequency $frequency
let {$store}.pair[0] = real((i(vdn) - i(vdp)) / 2)
let {$store}.pair[1] = imag((i(vdn) - i(vdp)) / 2)
let {$store}.pair[2] = real((i(vgn) - i(vgp)) / 2)
let {$store}.pair[3] = imag((i(vgn) - i(vgp)) / 2)
destroy $curplot
alter vdp acmag = 0
alter vdn acmag = 0
alter vgp acmag = 0.5
alter vgn acmag = 0.5
alter vgn acphase = 180
ac lin 1 $frequency $frequency
let {$store}.pair[4] = real((i(vgn) - i(vgp)) / 2)
let {$store}.pair[5] = imag((i(vgn) - i(vgp)) / 2)
let {$store}.pair[6] = real((i(vdn) - i(vdp)) / 2)
let {$store}.pair[7] = imag((i(vdn) - i(vdp)) / 2)
destroy $curplot
alter vgp acmag = 0
alter vgn acmag = 0

* bank at every band and code, trim at every code alongside: index = 32 band + code
foreach band 0 1
  alter vband dc = $band * $supply
  foreach b4 0 1
    alter vcode4 dc = $b4 * $supply
    foreach b3 0 1
      alter vcode3 dc = $b3 * $supply
      foreach b2 0 1
        alter vcode2 dc = $b2 * $supply
        alter vtrim2 dc = $b2 * $supply
        foreach b1 0 1
          alter vcode1 dc = $b1 * $supply
          alter vtrim1 dc = $b1 * $supply
          foreach b0 0 1
            alter vcode0 dc = $b0 * $supply
            alter vtrim0 dc = $b0 * $supply
            ac lin 1 $frequency $frequency
            let index = 32 * $band + 16 * $b4 + 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0
            set index = "$&index"
            let {$store}.bank[$index] = imag((i(vbn) - i(vbp)) / 2)
            let {$store}.trim[$index] = imag((i(vtn) - i(vtp)) / 2)
            destroy $curplot
          end
        end
      end
    end
  end
end

setplot $store
let value = pair[0]
echo "pair_y11_re = $&value"
let value = pair[1]
echo "pair_y11_im = $&value"
let value = pair[2]
echo "pair_y21_re = $&value"
let value = pair[3]
echo "pair_y21_im = $&value"
let value = pair[4]
echo "pair_y22_re = $&value"
let value = pair[5]
echo "pair_y22_im = $&value"
let value = pair[6]
echo "pair_y12_re = $&value"
let value = pair[7]
echo "pair_y12_im = $&value"
foreach band 0 1
  foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
    let index = 32 * $band + $code
    let value = bank[index]
    echo "bank_b{$band}_c{$code}_im = $&value"
    let value = trim[index]
    echo "trim_b{$band}_c{$code}_im = $&value"
  end
end
.endc
.end
