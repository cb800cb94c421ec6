jitter ring gain: ring and d2s with vbn and vbp held, for the frequency's sensitivity to each
* the converter has its own supply, so the second column is the ring's own supply power
.include setup.spice

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}
Vbn vbn 0 {vbn}
Vbp vbp 0 {vbp}
XR vbn vbp band0 band1 band2 ckp ckn vdd 0 ring
Vdc vddc 0 {vdd}
XD ckp ckn 0 en ck ckd vddc 0 d2s
.ic v(ckp)={vdd} v(ckn)={0.25*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tmax_c $&tstop_c 0 $&tmax_c
let power = -i(Vdd)*v(vdd)
wrdata wave.txt v(ckp)-v(ckn) power
.endc
.end
