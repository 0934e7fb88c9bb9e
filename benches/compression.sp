* Mixer input compression and largest VCE, 30 GHz RF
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

* Step the available RF power from -30 dBm on the 1 dB grid, up to -5 dBm at most. The deck works out
* each step's gain itself. It strides 4 dB while the gain is less than 0.25 dB down, 2 dB while it is less
* than 0.5 dB down, then 1 dB, and stops at the first step 1 dB or more below the first. A stride of more
* than 1 dB that lands past the drop goes back to 1 dB past the step before it, so the two steps that
* straddle the drop are always 1 dB apart, as in a sweep of every 1 dB step.
* pewit/spectrum.py walks the same steps, measures the figures again from the files and interpolates
* the 1 dB point. This deck keeps the 0.25 ps step, since at 0.5 ps the 1 dB point moves by 0.05 dB.
.control
set wr_singlescale
set wr_vecnames
let power = -30
let stride = 4
let below = -30
let first = 0
let started = 0
while power <= -5
  let emf = 0.02 * 10^((power + 30) / 20)
  alterparam rf_emf = $&emf
  reset
  tran 0.25p 1.5n 0 0.25p
  linearize v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.c1) v(xdut.c2) v(xdut.e1) v(xdut.e2) v(xdut.k_p) v(xdut.k_n) v(xdut.ld_p) v(xdut.ld_n) v(xdut.nf)
  wrdata compression_{$&power}.txt v(if_p) v(if_n) v(rf_p) v(rf_n) v(xdut.c1) v(xdut.c2) v(xdut.e1) v(xdut.e2) v(xdut.k_p) v(xdut.k_n) v(xdut.ld_p) v(xdut.ld_n) v(xdut.nf)

  * Take the IF and RF tones over the 1 ns window after 0.5 ns of settling
  let t = time[2000,5999]
  let vif = v(if_p)[2000,5999] - v(if_n)[2000,5999]
  let vrf = v(rf_p)[2000,5999] - v(rf_n)[2000,5999]
  let aif = 2 * sqrt(mean(vif * cos(2 * pi * 3e9 * t))^2 + mean(vif * sin(2 * pi * 3e9 * t))^2)
  let arf = 2 * sqrt(mean(vrf * cos(2 * pi * 30e9 * t))^2 + mean(vrf * sin(2 * pi * 30e9 * t))^2)
  let gain = db(aif / arf)
  echo compression: $&power dBm, gain $&gain dB
  if started = 0
    let const.first = gain
    let const.started = 1
  end
  let drop = first - gain

  * Keep the loop's state in the const plot, since destroy all empties the transient's plot
  if drop >= 1
    if stride = 1
      destroy all
      break
    end
    let const.power = below + 1
    let const.stride = 1
  else
    if power >= -5
      destroy all
      break
    end
    let const.below = power
    if drop >= 0.25
      if stride > 2
        let const.stride = 2
      end
    end
    if drop >= 0.5
      let const.stride = 1
    end
    let const.power = power + stride
    if power > -5
      let const.power = -5
    end
  end
  destroy all
end
.endc
.end
