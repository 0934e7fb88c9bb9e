* Small mixer netlist for the leakage study's group editor

.subckt mixer rf_p rf_n lo_p lo_n if_p if_n vcc gnd

* Transconductor and quad
xq1_1 c1 b1 e1 gnd npn13G2 Nx=1
xq2_1 c2 b2 e2 gnd npn13G2 Nx=1
xq3_1 if_p lb_p c1 gnd npn13G2 Nx=1
xq4_1 if_n lb_n c1 gnd npn13G2 Nx=1
xq5_1 if_n lb_p c2 gnd npn13G2 Nx=1
xq6_1 if_p lb_n c2 gnd npn13G2 Nx=1

* Sink, resistors and capacitor
xmt1 x1 g s1 gnd sg13_hv_nmos w=80.00u l=0.50u ng=8
xre1 e1 x1 gnd rppd w=4.00u l=0.66u
xrl1_1 vcc if_p gnd rsil w=0.50u l=16.00u
xce x1 x2 cap_cmim w=25.77u l=25.77u

.ends mixer
