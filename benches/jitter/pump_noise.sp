jitter pump noise: the vco's bias generator and the pump with vctrl held at the lock point, both pulses on (on = 1) or off
.include setup.spice

Vdd vdd 0 {vdd}
Vc vctrl 0 {vc} ac 1
Ven en 0 {vdd}

* the vco for its bias generator, the ring held still with ckp and ckn tied high and every band
* bit low, as in the model's pump fit
xvco vctrl en 0 0 0 vdd vdd vbn vbp vdd 0 vco
XC up upb dn dnb vctrl vbn vbp vdd 0 cp
Vup up 0 {on*vdd}
Vupb upb 0 {(1-on)*vdd}
Vdn dn 0 {on*vdd}
Vdnb dnb 0 {(1-on)*vdd}

* the current into vctrl, 1 V per A
Hi si 0 Vc 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let von = vdd_c
alter vup dc = $&von
alter vupb dc = 0
alter vdn dc = 0
alter vdnb dc = $&von
op
let x = -i(vc)
echo "iup = $&x"
alter vup dc = 0
alter vupb dc = $&von
alter vdn dc = $&von
alter vdnb dc = 0
op
let x = i(vc)
echo "idn = $&x"
let u = on_c*vdd_c
let ub = (1 - on_c)*vdd_c
alter vup dc = $&u
alter vupb dc = $&ub
alter vdn dc = $&u
alter vdnb dc = $&ub
noise v(si) vc dec 10 1e4 1e8 1
setplot previous
wrdata pump_noise.txt onoise_spectrum
.endc
.end
