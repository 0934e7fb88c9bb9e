* Small pairing case as an LVS netlist, with net b numbered before net a
.SUBCKT mixer p n gnd
R$2 \$5 n gnd rppd w=0.5u l=10u ps=0u b=0 m=1
R$1 \$6 p gnd rppd w=0.5u l=10u ps=0u b=0 m=1
Q$3 \$6 \$5 gnd gnd npn13G2 we=70n le=900n Nx=1 m=1
C$4 \$6 gnd cap_cmim w=1u l=1u m=1
C$5 \$5 gnd cap_cmim w=1u l=1u m=1
Q$6 gnd gnd gnd gnd npn13G2 we=70n le=900n Nx=1 m=1
.ENDS mixer
