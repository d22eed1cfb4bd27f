* cells as signoff writes them, cut down to what the restart's npn search reads
.subckt buffer dp dn c1p c1n c2p c2n en vdd vss
xq1p c1p b1p e1 vss npn13G2 Nx=2 selft=0
xrb1 vdd b1p vss rppd w=2u l=1.5u b=0
xq2p c2p c1p e2 vss npn13G2 Nx=2 selft=0
.ends buffer
