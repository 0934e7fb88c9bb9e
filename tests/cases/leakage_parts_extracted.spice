* mixer, a small extracted netlist for the leakage study's editors
.subckt mixer rf_p rf_n lo_p lo_n if_p if_n vcc gnd
X0 lb_p__w_n2003_16206t0 nl__a_n7250_2114t0 gnd__label7xt6 rppd l=5.63u w=0.5u b=0 postsim=1
Xq3_1 if_p lb_p c1 gnd npn13g2 nx=1
Cw0 lb_p__w_n2003_16206t1 if_p__label0xt0 1.2e-15
Cw1 if_n__label1xt1 lb_n__w_n803_16206t0 1.1e-15
Cw2 lb_p__w_n2003_16206t1 if_n__label1xt1 1.7e-17
Cw3 c1__emitter5xt2 gnd 2.5e-15
Cw4 nb__a_n5100_11464t0 vcc__label2xt1 4.0e-16
Rw0 vcc vcc__label2xt1 54.92
Rw1 vcc__label2xn0 vcc__label2xt3 1.66615e+11
Rw2 if_p if_p__label0xt0 59.589
Rfloat0 vcc__label2xn7 0 1e15
.ends mixer
