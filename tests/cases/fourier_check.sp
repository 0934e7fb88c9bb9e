* Waveform for the spectrum cross-check against ngspice fourier
va a 0 sin(0.1 0.3 3e9 0 0 30)
vb b a sin(0 0.2 23e9)
bshape n 0 v = tanh(2*v(b))
rfilter n out 100
cfilter out 0 0.1p
.control
set wr_singlescale
set wr_vecnames
set fourgridsize=4000
set nfreqs=30
tran 0.5p 1.5n 0 0.5p
fourier 1e9 v(out)
linearize v(out)
wrdata fourier_check.txt v(out)
.endc
.end
