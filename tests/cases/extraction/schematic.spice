* Small pairing case: two legs from the ports p and n, joined by one npn13G2
.subckt mixer p n gnd
xr1 p a gnd rppd w=0.5 l=10
xr2 n b gnd rppd w=0.5 l=10
xq1 a b gnd gnd npn13G2 Nx=1
xc1 a gnd cap_cmim w=1 l=1
xc2 b gnd cap_cmim w=1 l=1
.ends mixer
