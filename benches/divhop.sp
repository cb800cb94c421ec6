divhop: d2s and the divider through every adjacent ratio change, launched by kit flip-flops at one edge of fdiv (R11)
* d2s and div as in pll_top, driven through 200 ohm by a differential sine at 960 MHz (N = 15 at
* 64 MHz) with the ring's levels at lock, from vdd down to vctrl at mid-window. p0..p2 come from three
* sg13g2_dfrbp_1 clocked by fdiv inverted (launch = 0, the product's edge) or by fdiv itself through
* two inverters (launch = 1, the contrast). Their D inputs step p through 0, 1, .. 7, 6, .. 0, the 14
* adjacent changes.
* A first short run at p = 0 finds an fdiv edge of the launch kind after 10 ns. The second run, equal up
* to then, changes D half an input cycle after that edge and after every later launch-kind edge that the
* divider's read edges predict, so D never moves near a clock edge of the flip-flops. Each launch is
* followed by the period in progress and two of the new ratio before the next launch.
* The run writes divhop_fall.txt or divhop_rise.txt; benches/divhop_post.py measures the periods.
.include $ROOT/analog/window.spice
.param fck=960e6 tc={1/fck} vlo={(kwlo+kwhi)/2*vdd} launch=0 tchange=1 tr=100p
.csparam fck={fck}
.csparam tc={tc}
.csparam launch={launch}

VDD vdd 0 {vdd}
VSP sp 0 sin({(vdd+vlo)/2} {(vdd-vlo)/2} {fck} 0 0 0)
VSN sn 0 sin({(vdd+vlo)/2} {(vdd-vlo)/2} {fck} 0 0 180)
RSP sp ckp 200
RSN sn ckn 200
XD ckp ckn vdd vdd ck ckd vdd 0 d2s
XCd ckd 0 cparasitic C=20f
XV ckd p0 p1 p2 fdiv vdd 0 div
XCf fdiv 0 cparasitic C=30f

* ratio flip-flops, reset until 2 ns
Vrst rsts 0 pwl(0 0 2n 0 2.1n {vdd})
Rrst rsts rstb 500
Xfb fdivb fdiv vdd 0 sg13g2_inv_1
.if (launch == 1)
Xfr fdivr fdivb vdd 0 sg13g2_inv_1
Xq0 p0 p0b fdivr d0 rstb vdd 0 sg13g2_dfrbp_1
Xq1 p1 p1b fdivr d1 rstb vdd 0 sg13g2_dfrbp_1
Xq2 p2 p2b fdivr d2 rstb vdd 0 sg13g2_dfrbp_1
.else
Xq0 p0 p0b fdivb d0 rstb vdd 0 sg13g2_dfrbp_1
Xq1 p1 p1b fdivb d1 rstb vdd 0 sg13g2_dfrbp_1
Xq2 p2 p2b fdivb d2 rstb vdd 0 sg13g2_dfrbp_1
.endif

* D changes: each 2*N_old + N_new input cycles after the last one, which is the old ratio until the
* launch, the period in progress and two periods of the new ratio. Launched at the rise, the period in
* progress counts the new p0 with the old p1 and p2, one cycle more or less than N_old.
.param c1={tchange}
.param c2={c1 + (25 + launch)*tc} c3={c2 + (28 - launch)*tc} c4={c3 + (31 + launch)*tc}
.param c5={c4 + (34 - launch)*tc} c6={c5 + (37 + launch)*tc} c7={c6 + (40 - launch)*tc}
.param c8={c7 + (43 + launch)*tc} c9={c8 + (44 - launch)*tc} c10={c9 + (41 + launch)*tc}
.param c11={c10 + (38 - launch)*tc} c12={c11 + (35 + launch)*tc} c13={c12 + (32 - launch)*tc}
.param c14={c13 + (29 + launch)*tc}
Vd0 d0s 0 pwl(0 0 {c1} 0 {c1+tr} {vdd} {c2} {vdd} {c2+tr} 0 {c3} 0 {c3+tr} {vdd}
+ {c4} {vdd} {c4+tr} 0 {c5} 0 {c5+tr} {vdd} {c6} {vdd} {c6+tr} 0 {c7} 0 {c7+tr} {vdd}
+ {c8} {vdd} {c8+tr} 0 {c9} 0 {c9+tr} {vdd} {c10} {vdd} {c10+tr} 0 {c11} 0 {c11+tr} {vdd}
+ {c12} {vdd} {c12+tr} 0 {c13} 0 {c13+tr} {vdd} {c14} {vdd} {c14+tr} 0)
Vd1 d1s 0 pwl(0 0 {c2} 0 {c2+tr} {vdd} {c4} {vdd} {c4+tr} 0 {c6} 0 {c6+tr} {vdd}
+ {c9} {vdd} {c9+tr} 0 {c11} 0 {c11+tr} {vdd} {c13} {vdd} {c13+tr} 0)
Vd2 d2s 0 pwl(0 0 {c4} 0 {c4+tr} {vdd} {c11} {vdd} {c11+tr} 0)
Rd0 d0s d0 500
Rd1 d1s d1 500
Rd2 d2s d2 500

* the dynamic nodes have no DC path with the clock still (doc/notes/divck-operating-point.md)
.option rshunt=1e10

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let tstp = tc/20

* first run: the launch-kind edge that the changes follow
let tsto = 10e-9 + 12*tc
tran $&tstp $&tsto
let vh = v(vdd)[length(v(vdd)) - 1]/2
let te = -1
if launch eq 1
  meas tran te when v(fdiv)=$&vh rise=1 td=10n
else
  meas tran te when v(fdiv)=$&vh fall=1 td=10n
end
if te lt 0
  echo "divhop: no fdiv edge after 10 ns in the first run"
  quit 1
end
let tchange = te + tc/2
set tchangev = "$&tchange"
echo "divhop first change at $tchangev s"

* second run: the 14 changes, with three periods after the last
alterparam tchange = $tchangev
reset
let tsto = $tchangev + 495*tc
tran $&tstp $&tsto
if launch eq 1
  wrdata divhop_rise.txt v(fdiv) v(ckd) v(d0) v(p0) v(p1) v(p2) v(vdd)
else
  wrdata divhop_fall.txt v(fdiv) v(ckd) v(d0) v(p0) v(p1) v(p2) v(vdd)
end
.endc
.end
