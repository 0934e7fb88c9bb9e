* Mixer IF bandwidth, LO fixed at 47 GHz
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerMOShv.lib mos_tt
.include ../build/netlist/mixer.spice

* Conditions
.param vdd=3.3
.param flo_ghz=47 fif1=1
.param frf_ghz={flo_ghz-fif1}
.param rf_emf=20m lo_emf=200m

.include stimulus.sp

* Further RF tones, one IF below the LO each, with the EMF tone_emf
.param fif2=2 fif3=3 fif4=4 fif5=5
.param tone_emf2=0 tone_emf3=0 tone_emf4=0 tone_emf5=0

* Add each further tone as a Norton current into the RF pins, its EMF over the 25 ohm of each side, so that
* the source keeps its 50 ohm and the stimulus include stays a single-tone source for the other benches.
irfp2 0 rf_p sin(0 {tone_emf2/50} {(flo_ghz-fif2)*1e9})
irfn2 0 rf_n sin(0 {-tone_emf2/50} {(flo_ghz-fif2)*1e9})
irfp3 0 rf_p sin(0 {tone_emf3/50} {(flo_ghz-fif3)*1e9})
irfn3 0 rf_n sin(0 {-tone_emf3/50} {(flo_ghz-fif3)*1e9})
irfp4 0 rf_p sin(0 {tone_emf4/50} {(flo_ghz-fif4)*1e9})
irfn4 0 rf_n sin(0 {-tone_emf4/50} {(flo_ghz-fif4)*1e9})
irfp5 0 rf_p sin(0 {tone_emf5/50} {(flo_ghz-fif5)*1e9})
irfn5 0 rf_n sin(0 {-tone_emf5/50} {(flo_ghz-fif5)*1e9})

* Run each group of IF points as one transient, with one RF tone for each point. No second- or
* third-order product of a group's RF tones lands on one of its IFs or on the LO (pewit/spectrum.py,
* collisions), and the tones share the -30 dBm of the single-tone benches so that the mixer stays as
* linear as there. Each run settles for 0.5 ns and keeps a 2 ns window, since the IFs lie on a 0.5 GHz grid.
.control
set wr_singlescale
set wr_vecnames
compose group1 values 1 4 6.5 18 27
compose group2 values 2 9 9.5 14 22
compose group3 values 3 8.5 10 15 24
compose group4 values 5.5 7.5 12 16
compose group5 values 7 8 11 13
compose group6 values 5 6 20
foreach group 1 2 3 4 5 6
  let tones = group{$group}
  let count = length(tones)
  let emf = 0.02 / sqrt(count)

  * Read a group of one point whole, since ngspice can't index a vector of length one
  if count = 1
    let place = tones
  else
    let place = tones[0]
  end
  alterparam fif1 = $&place
  alterparam rf_emf = $&emf
  foreach slot 2 3 4 5
    let level = 0
    if count >= $slot
      let level = emf
      let place = tones[$slot - 1]
    end
    alterparam fif{$slot} = $&place
    alterparam tone_emf{$slot} = $&level
  end
  reset
  tran 0.5p 2.5n 0 0.5p
  linearize v(if_p) v(if_n) v(rf_p) v(rf_n)
  wrdata ifbw_group{$group}.txt v(if_p) v(if_n) v(rf_p) v(rf_n)
  destroy all
end
.endc
.end
