lo macro from enable, band @band@ code @code@ trim @trim@

.include @header@
.include @netlist@
.include @root@/coils/transformer.sp
.include @root@/coils/buffer_coils.sp
.include @root@/spice/core_wires.sp
.include @root@/spice/lo_core.sp
.include @root@/spice/lo_top.sp

* supply, enable at 1 ns and static pins, each through 1 kohm
vdd vdd 0 @supply@
ven en_drv 0 pwl(0 0 1n 0 1.05n @supply@)
ren en_drv en 1k
@pins@

* macro and its 50 ohm port
xtop en band code0 code1 code2 code3 code4 trim0 trim1 trim2 rf_out vdd 0 lo_top
rport rf_out 0 50

* seeded tank noise from enable, sized from the loop-gain bench's .noise, so start-up grows
* from noise; it stops once the core has grown out of it
itank xtop.dp xtop.dn pwl(@noise@)

.options method=gear
.tran 0.5p @stop@ 0 @max_step@
.save @saves@
.control
set wr_singlescale
set wr_vecnames
run
wrdata @table@ @vectors@
.endc
.end
