lo macro restarted from a saved state, band @band@ code @code@ trim @trim@

.include @header@
.include @netlist@
.include @transformer@
.include @buffer_coils@
.include @root@/spice/core_wires.sp
.include @root@/spice/lo_core.sp
.include @root@/spice/lo_top.sp

* supply, enable and static pins, each through 1 kohm, as at the saved state
vdd vdd 0 {vdd}
ven en_drv 0 {vdd}
ren en_drv en 1k
@pins@

* macro and its 50 ohm port
xtop en band code0 code1 code2 code3 code4 trim0 trim1 trim2 rf_out vdd 0 lo_top
rport rf_out 0 50

* saved node voltages and coil currents, each node held along its saved trajectory at first
.include @state@

* slow sources in the cells
@params@
@extra@

.options method=gear
.tran @first_step@ @stop@ 0 @max_step@ uic
.save @saves@
.control
set wr_singlescale
set wr_vecnames
@junctions@
run
wrdata @table@ @vectors@
.endc
.end
