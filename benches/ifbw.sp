* Mixer IF bandwidth, LO fixed at 47 GHz
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOShv.lib mos_tt
.include ../build/netlist/mixer.spice

* Conditions
.param vdd=3.3
.param flo_ghz=47 fif_ghz=1
.param rf_emf=20m lo_emf=200m

* Supply
vvcc vcc 0 {vdd}

* RF source, 50 ohm differential at -30 dBm available, one IF below the LO
vrfp rf_sp 0 sin(0 {rf_emf/2} {(flo_ghz-fif_ghz)*1e9})
vrfn rf_sn 0 sin(0 {-rf_emf/2} {(flo_ghz-fif_ghz)*1e9})
rrfp rf_sp rf_p 25
rrfn rf_sn rf_n 25

* LO source, 50 ohm differential at -10 dBm available
vlop lo_sp 0 sin(0 {lo_emf/2} {flo_ghz*1e9})
vlon lo_sn 0 sin(0 {-lo_emf/2} {flo_ghz*1e9})
rlop lo_sp lo_p 25
rlon lo_sn lo_n 25

* Mixer and IF load
xdut rf_p rf_n lo_p lo_n if_p if_n vcc 0 mixer
cifp if_p 0 10f
cifn if_n 0 10f

* Sweep the IF over the 0.5 GHz grid, densest where the corners of the three CI corners lie. Each run
* settles for 1 ns and keeps a 2 ns window. IF 23.5 GHz is left out, since its RF falls on the IF.
.control
set wr_singlescale
set wr_vecnames
foreach fif 1 2 3 4 5 5.5 6 6.5 7 7.5 8 8.5 9 9.5 10 11 12 13 14 15 16 18 20 22 24 27
  alterparam fif_ghz = $fif
  reset
  tran 0.25p 3n 0 0.25p
  linearize v(if_p) v(if_n) v(rf_p) v(rf_n)
  wrdata ifbw_{$fif}.txt v(if_p) v(if_n) v(rf_p) v(rf_n)
  destroy all
end
.endc
.end
