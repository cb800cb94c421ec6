pfd: the drawn pfd's up and dn pulses with ref and fdiv aligned, loaded by the charge pump
.include $ROOT/analog/window.spice
.include $ROOT/analog/cp.spice
.param tref=15.625n tedge=100p td0=2n
.csparam vddv={vdd}
.csparam tref={tref}
.csparam td0={td0}
Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}
Vhold hold 0 0

* one edge source, then ref and fdiv through identical drivers, as in the pump bench
Vs s 0 PULSE(0 {vdd} {td0} {tedge} {tedge} {tref/2-tedge} {tref})
Rr s r0 200
Rf s f0 200
xir1 r1 r0 vdd 0 sg13g2_inv_1
xir2 ref r1 vdd 0 sg13g2_inv_2
xif1 f1 f0 vdd 0 sg13g2_inv_1
xif2 fdiv f1 vdd 0 sg13g2_inv_2

xpfd ref fdiv hold up upb dn dnb vdd 0 pfd

* the pump's switches load up, upb, dn and dnb: the pump itself, vctrl held at vpre and vbn at the
* tt lock point's 0.56 V, vbp at its 0.41 V (doc/notes/jitter-gain-split.md), in place of the vco's bias generator
Vc vctrl 0 {(kwlo+kwhi)/2*vdd}
Vbn vbn 0 0.56
Vbp vbp 0 0.41
xcp up upb dn dnb vctrl vbn vbp vddcp 0 cp

.control
set num_threads=1
let tstop = td0 + 4*tref + 3n
* keep the step ceiling at 40 ps: at 5 ps the transient stopped (time step too small) on the
* schematic and on the extraction alike
tran 1p $&tstop 0 40p
let vh = vddv/2

* the fifth aligned edge
let t5 = td0 + 4*tref - 1n
meas tran upw trig v(up) val=$&vh td=$&t5 rise=1 targ v(up) val=$&vh td=$&t5 fall=1
meas tran dnw trig v(dn) val=$&vh td=$&t5 rise=1 targ v(dn) val=$&vh td=$&t5 fall=1
let up_ps = 1e12*upw
let dn_ps = 1e12*dnw
let width_diff_ps = abs(up_ps - dn_ps)
echo "up_ps = $&up_ps"
echo "dn_ps = $&dn_ps"
echo "width_diff_ps = $&width_diff_ps"
.endc
.end
