* Mixer LO leakage and RF feedthrough at the IF pins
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

* Run the LO at 23, 35 and 47 GHz. The deck sets no seed, so that signoff's mismatch samples act on
* it, and each sample keeps its mismatch across alterparam and reset. Each run settles for 1 ns, twice as
* long as the other benches, since a sample whose leakage lies 20 dB under the row moved by up to 1.4 dB
* with 0.5 ns of settling. The waveforms are written on the 0.5 ps grid, but ngspice steps up to 1.5 ps,
* which halves the time of each sample and moved the worst samples by less than 0.2 dB.
.control
set wr_singlescale
set wr_vecnames
foreach rf 20 32 44
  alterparam frf_ghz = $rf
  reset
  tran 0.5p 2n 0 1.5p
  linearize v(if_p) v(if_n) v(rf_p) v(rf_n)
  wrdata leakage_{$rf}.txt v(if_p) v(if_n) v(rf_p) v(rf_n)
  destroy all
end
.endc
.end
