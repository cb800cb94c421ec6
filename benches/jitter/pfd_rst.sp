jitter pfd: up and dn pulse widths with ref and fdiv edges coincident, the pump as their load
.include setup.spice
.option rshunt=1e10

Vdd vdd 0 {vdd}
Vhold hold 0 0
Vc vctrl 0 {vc}
Ven en 0 {vdd}
XB vctrl en vbn vbp vdd 0 bias

* ref and fdiv: 100 ps edges through two kit inverters each
Vrs rs 0 pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
Xr1 rsb rs vdd 0 sg13g2_inv_2
Xr2 ref rsb vdd 0 sg13g2_inv_2
Vfs fs 0 pulse(0 {vdd} 2n 100p 100p {tref/2-100p} {tref})
Xf1 fsb fs vdd 0 sg13g2_inv_2
Xf2 fdiv fsb vdd 0 sg13g2_inv_2

XP ref fdiv hold up upb dn dnb vdd 0 pfd
XC up upb dn dnb vctrl vbn vbp vdd 0 cp

.control
set num_threads=1
let half = vdd_c/2
let t1 = 2n + 2*tref_c - 1n
let tstop = 2n + 3*tref_c
tran 2p $&tstop 0 5p
meas tran up_on trig v(up) val=$&half rise=1 td=$&t1 targ v(up) val=$&half fall=1 td=$&t1
meas tran dn_on trig v(dn) val=$&half rise=1 td=$&t1 targ v(dn) val=$&half fall=1 td=$&t1
let x = up_on
echo "t_up = $&x"
let x = dn_on
echo "t_dn = $&x"
.endc
.end
