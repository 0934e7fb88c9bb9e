* Mixer supply current with the LO on
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOShv.lib mos_tt
.include ../build/netlist/mixer.spice

* Conditions
.param vdd=3.3
.param frf_ghz=30 if_ghz=3
.param flo_ghz={frf_ghz+if_ghz}
.param rf_emf=20m lo_emf=200m

.include stimulus.sp

* Run one point and keep the 1 ns window after 0.5 ns of settling
.control
set wr_singlescale
set wr_vecnames
tran 0.5p 1.5n 0 0.5p
linearize v(if_p) v(if_n) v(rf_p) v(rf_n) i(vvcc)
wrdata supply_30.txt v(if_p) v(if_n) v(rf_p) v(rf_n) i(vvcc)
.endc
.end
