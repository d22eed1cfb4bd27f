.subckt core_wires dp dn gp gn pct vss
* estimated until the core is drawn
xcdp dp vss cparasitic c=12f
xcdn dn vss cparasitic c=12f
xcgp gp vss cparasitic c=10f
xcgn gn vss cparasitic c=10f
xcgg gp gn cparasitic c=5f
xcpt pct vss cparasitic c=8f
.ends
