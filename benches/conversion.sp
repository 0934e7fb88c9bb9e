* Mixer conversion gain, 20 to 44 GHz RF
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOShv.lib mos_tt
.include ../build/netlist/mixer.spice

* Conditions
.param vdd=3.3
.param frf_ghz=20 if_ghz=3
.param flo_ghz={frf_ghz+if_ghz}
.param rf_emf=20m lo_emf=200m

.include stimulus.sp

* Sweep the RF points. Each run settles for 0.5 ns and keeps a 1 ns window,
* which holds whole periods of every tone on the 1 GHz grid.
.control
set wr_singlescale
set wr_vecnames
foreach rf 20 24 28 32 36 40 44
  alterparam frf_ghz = $rf
  reset
  tran 0.5p 1.5n 0 0.5p
  linearize v(if_p) v(if_n) v(rf_p) v(rf_n) i(vvcc)
  wrdata conversion_{$rf}.txt v(if_p) v(if_n) v(rf_p) v(rf_n) i(vvcc)
  destroy all
end
.endc
.end
