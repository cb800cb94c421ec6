jitter ring gain: the vco and d2s with vbn and vbp held on the vco's ports, for the frequency's sensitivity to each
* the held ports override the bias generator, which runs on as at lock; vctrl sits at vbp because the
* enabled generator passes one to the other
.include setup.spice

Vdd vdd 0 {vdd}
Vc vctrl 0 {vbp}
Ven en 0 {vdd}
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}
Vbn vbn 0 {vbn}
Vbp vbp 0 {vbp}
xvco vctrl en band0 band1 band2 ckp ckn vbn vbp vdd 0 vco
Vdc vddc 0 {vdd}
XD ckp ckn 0 en ck ckd vddc 0 d2s
.ic v(ckp)={vdd} v(ckn)={0.25*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tmax_c $&tstop_c 0 $&tmax_c
wrdata wave.txt v(ckp)-v(ckn)
.endc
.end
