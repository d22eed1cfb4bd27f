lo macro settled from a kick, band @band@ code @code@ trim @trim@

.include @header@
.include @netlist@
.include @root@/coils/transformer.sp
.include @root@/coils/buffer_coils.sp
.include @root@/spice/core_wires.sp
.include @root@/spice/lo_core.sp
.include @root@/spice/lo_top.sp

* supply, enable at 1 ns and static pins, each through 1 kohm
vdd vdd 0 {vdd}
ven en_drv 0 pwl(0 0 1n 0 1.05n {vdd})
ren en_drv en 1k
@pins@

* macro and its 50 ohm port
xtop en band code0 code1 code2 code3 code4 trim0 trim1 trim2 rf_out vdd 0 lo_top
rport rf_out 0 50

* tank kick once the header and the feed have settled
itank xtop.dp xtop.dn pwl(@kick@)

* slow sources in the cells
@params@
@extra@

* every vector of the last nanoseconds, for the restarts
.options method=gear
.tran 0.5p @stop@ @start@ @max_step@
.save all
.control
run
write @raw@
.endc
.end
