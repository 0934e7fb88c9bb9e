* Mixer stimulus
* The deck that includes this sets vdd, frf_ghz, flo_ghz, rf_emf and lo_emf. rf_emf and lo_emf are the
* differential EMFs, so that 20 mV is -30 dBm and 200 mV is -10 dBm available from 50 ohm.

* Supply
vvcc vcc 0 {vdd}

* RF source, 50 ohm differential, one tone
vrfp rf_sp 0 sin(0 {rf_emf/2} {frf_ghz*1e9})
vrfn rf_sn 0 sin(0 {-rf_emf/2} {frf_ghz*1e9})
rrfp rf_sp rf_p 25
rrfn rf_sn rf_n 25

* LO source, 50 ohm differential
vlop lo_sp 0 sin(0 {lo_emf/2} {flo_ghz*1e9})
vlon lo_sn 0 sin(0 {-lo_emf/2} {flo_ghz*1e9})
rlop lo_sp lo_p 25
rlon lo_sn lo_n 25

* Mixer and IF load
xdut rf_p rf_n lo_p lo_n if_p if_n vcc 0 mixer
cifp if_p 0 10f
cifn if_n 0 10f
