.subckt decap pct ret
* 15 pF, 0.6 ohm at 2f0 so the 30 pH return dominates the common-mode loop
xc1 pct ret cap_cmim w=50u l=50u
xc2 pct ret cap_cmim w=50u l=50u
xc3 pct ret cap_cmim w=50u l=50u
xc4 pct ret cap_cmim w=50u l=50u
.ends
