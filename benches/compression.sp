* Mixer input compression and largest VCE, 30 GHz RF
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOShv.lib mos_tt
.include ../build/netlist/mixer.spice

* Conditions
.param vdd=3.3
.param frf_ghz=30 if_ghz=3
.param rf_emf=20m lo_emf=200m

* Supply
vvcc vcc 0 {vdd}

* RF source, 50 ohm differential, its EMF stepped by the sweep below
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

* Step the available RF power from -30 dBm in 1 dB steps, up to -5 dBm at most. The deck works out
* each step's gain itself, so that it can stop at the first step 1 dB or more below the first.
* pewit/spectrum.py measures the figures again from the files and interpolates the 1 dB point.
.control
set wr_singlescale
set wr_vecnames
let started = 0
let first = 0
foreach power -30 -29 -28 -27 -26 -25 -24 -23 -22 -21 -20 -19 -18 -17 -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5
  let available = $power
  let emf = 0.02 * 10^((available + 30) / 20)
  alterparam rf_emf = $&emf
  reset
  tran 0.25p 2n 0 0.25p
  linearize v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.c1) v(xdut.c2) v(xdut.e1) v(xdut.e2) v(xdut.k_p) v(xdut.k_n) v(xdut.ld_p) v(xdut.ld_n) v(xdut.nf)
  wrdata compression_{$power}.txt v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.c1) v(xdut.c2) v(xdut.e1) v(xdut.e2) v(xdut.k_p) v(xdut.k_n) v(xdut.ld_p) v(xdut.ld_n) v(xdut.nf)

  * Take the IF and RF tones over the 1 ns window after 1 ns of settling
  let t = time[4000,7999]
  let vif = v(if_p)[4000,7999] - v(if_n)[4000,7999]
  let vrf = v(rf_p)[4000,7999] - v(rf_n)[4000,7999]
  let aif = 2 * sqrt(mean(vif * cos(2 * pi * 3e9 * t))^2 + mean(vif * sin(2 * pi * 3e9 * t))^2)
  let arf = 2 * sqrt(mean(vrf * cos(2 * pi * 30e9 * t))^2 + mean(vrf * sin(2 * pi * 30e9 * t))^2)
  let gain = db(aif / arf)
  echo compression: $power dBm, gain $&gain dB
  if started = 0
    let const.first = gain
    let const.started = 1
  end
  if gain <= first - 1
    destroy all
    break
  end
  destroy all
end
.endc
.end
