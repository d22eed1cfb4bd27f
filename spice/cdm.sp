.subckt cdm dp dn
* 360 fF floating, two halves in opposite orientation so each drain sees the same plate
* it lowers the primary's own resonance towards 3 f0 and adds no common-mode capacitance
xc1 dp dn cap_cmim w=11u l=11u
xc2 dn dp cap_cmim w=11u l=11u
.ends
