jitter bias noise: the vco's bias generator noise as the ring's frequency deviation, through vbn and vbp
* kn and kp are the ring's measured gains from vbn and vbp (Hz/V); the ring loads both nodes at rest.
.include setup.spice

Vdd vdd 0 {vdd}
Vc vctrl 0 {vc} ac 1
Ven en 0 {vdd}
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}
xvco vctrl en band0 band1 band2 ckp ckn vbn vbp vdd 0 vco

Efn fa 0 vbn 0 {kn}
Efp fn fa vbp 0 {kp}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let x = v(vbn)
echo "vbn = $&x"
let x = v(vbp)
echo "vbp = $&x"
ac lin 1 1e4 1e4
let x = real(v(vbn))
echo "dvbn_dvctrl = $&x"
let x = real(v(vbp))
echo "dvbp_dvctrl = $&x"
noise v(fn) vc dec 10 1e4 1e8 1
setplot previous
wrdata bias_noise.txt onoise_spectrum
.endc
.end
