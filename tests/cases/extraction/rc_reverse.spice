* Small pairing case as an RC netlist, with net b numbered before net a
.SUBCKT mixer p n gnd
X$1 \$6 p gnd rppd w=5e-07 l=1e-05 ps=0 b=0 m=1
X$2 \$5 n gnd rppd w=5e-07 l=1e-05 ps=0 b=0 m=1
X$3 \$6.P0.Metal1 \$5.P0.Metal1 gnd.P0.Metal1 gnd npn13G2 le=9e-07 we=7e-08
+ Nx=1 m=1
X$4 \$6.P1.MIM gnd cap_cmim w=1e-06 l=1e-06 m=1
X$5 \$5.P1.MIM gnd cap_cmim w=1e-06 l=1e-06 m=1
X$6 gnd.P1.Metal1 gnd.P1.Metal1 gnd.P1.Metal1 gnd npn13G2 le=9e-07 we=7e-08
+ Nx=1 m=1
Rext_1 \$6 \$6.P0.Metal1 2.0
Rext_2 \$6.P0.Metal1 \$6.P1.MIM 0.5
Rext_3 \$5 \$5.P0.Metal1 4.0
Rext_4 \$5.P0.Metal1 \$5.P1.MIM 0.5
Rext_5 gnd gnd.P0.Metal1 0.25
Rext_6 gnd gnd.P1.Metal1 0.25
Cext_1 \$6 gnd 1f
Cext_2 \$5 gnd 3f
Cext_3 \$6.P0.Metal1 \$5.P0.Metal1 0.5f
Cext_4 \$6 \$6.P0.Metal1 7f
.ENDS mixer
