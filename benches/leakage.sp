* Mixer LO leakage and RF feedthrough at the IF pins
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOShv.lib mos_tt
.include ../build/netlist/mixer.spice

* Conditions
.param vdd=3.3
.param frf_ghz=20 if_ghz=3
.param rf_emf=20m lo_emf=200m

* Supply
vvcc vcc 0 {vdd}

* RF source, 50 ohm differential at -30 dBm available
vrfp rf_sp 0 sin(0 {rf_emf/2} {frf_ghz*1e9})
vrfn rf_sn 0 sin(0 {-rf_emf/2} {frf_ghz*1e9})
rrfp rf_sp rf_p 25
rrfn rf_sn rf_n 25

* LO source, 50 ohm differential at -10 dBm available, 3 GHz above the RF
vlop lo_sp 0 sin(0 {lo_emf/2} {(frf_ghz+if_ghz)*1e9})
vlon lo_sn 0 sin(0 {-lo_emf/2} {(frf_ghz+if_ghz)*1e9})
rlop lo_sp lo_p 25
rlon lo_sn lo_n 25

* Mixer and IF load
xdut rf_p rf_n lo_p lo_n if_p if_n vcc 0 mixer
cifp if_p 0 10f
cifn if_n 0 10f

* Run the LO at 23, 35 and 47 GHz. The deck sets no seed, so that signoff's mismatch samples act on
* it, and each sample keeps its mismatch across alterparam and reset.
.control
set wr_singlescale
set wr_vecnames
foreach rf 20 32 44
  alterparam frf_ghz = $rf
  reset
  tran 0.25p 2n 0 0.25p
  linearize v(if_p) v(if_n) v(rf_p) v(rf_n)
  wrdata leakage_{$rf}.txt v(if_p) v(if_n) v(rf_p) v(rf_n)
  destroy all
end
.endc
.end
