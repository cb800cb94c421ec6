release: vctrl against vpre after en rises, on the blocks that hold vctrl while hold = 1 (V8, N1)
.include $ROOT/analog/pll_top.spice
.include $ROOT/analog/window.spice
.param fref=64e6 tref={1/fref}
* en rises here. The counts below are rtl/rr_timing.svh's (a test holds them equal): vctrl stays at
* vpre for preset_cycles from en, and the first count starts settle_cycles later.
.param trel=0.2u
.param bias_cycles=64 preset_cycles=384 settle_cycles=48 window_cycles=32
* about the largest d ln f/dV at vpre over the bands (Kvco/f, osc and jitter benches), 1/V
.param dlnf=4
.csparam tref={tref}
.csparam trel={trel}
.csparam bias_cycles={bias_cycles}
.csparam settle_cycles={settle_cycles}
.csparam tcount={trel+(preset_cycles+settle_cycles)*tref}
.csparam window_cycles={window_cycles}
.csparam dlnf={dlnf}

* kept from the standby deck this run was split from, so its figures match those runs
.option rshunt=1e9

Vvdd vdd 0 {vdd}

* reference at its rated transition, as the loop decks drive it: 1 ns from 10 to 90 %
.param ref_edge=1n
.param ref_slew={1p*vdd/(1.25*ref_edge)}
Vref refs 0 pulse(0 {vdd} {tref/4} 100p 100p {tref/2-100p} {tref})
Bref_slew 0 refr I = {ref_slew}*tanh((v(refs) - v(refr))/20m)
Cref_slew refr 0 1p
Eref ref 0 refr 0 1

* the blocks on vctrl while hold = 1, fdiv held low; the vco's ring is held still (ckp and ckn tied
* high, band 0), since it does not load vctrl and would cost most of every step
Ven en 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
Vhold hold 0 {vdd}
Vfdiv fdiv 0 0
Xpfd ref fdiv hold up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vctrl vbn vbp vdd 0 cp
Xlf vctrl hold en vwlo vwhi vdd 0 lf
Xvco vctrl en 0 0 0 vdd vdd vbn vbp vdd 0 vco
Xwin vctrl vwlo vwhi ref near_lo near_hi vdd 0 win
XCw vctrl 0 cparasitic C=30f

.control
set num_threads=1
let tstop = trel + 520*tref
tran 1n $&tstop

* vctrl against the ladder's vpre, time-weighted means over each count window
let tm = time
let n = length(tm)
let dv = v(vctrl) - v(xlf.vpre)
let dt = tm[1,n-1] - tm[0,n-2]
let dvm = (dv[1,n-1] + dv[0,n-2])/2
let tmid = (tm[1,n-1] + tm[0,n-2])/2
let tw = window_cycles*tref
meas tran dv0 find dv at=$&tcount
let inw = (tmid ge tcount)*(tmid lt tcount + tw)
let err_mv = abs(dv0)*1000
let count_error = abs(mean(dvm*dt*inw)/mean(dt*inw))*dlnf*window_cycles

* earliest count start, in 8-cycle steps, whose window is moved by 0.5 edge or less (1000: none)
let cycles_needed = 1000
let cycles = bias_cycles + settle_cycles
while cycles le 488
  let t1 = trel + cycles*tref
  let inw = (tmid ge t1)*(tmid lt t1 + tw)
  if abs(mean(dvm*dt*inw)/mean(dt*inw))*dlnf*window_cycles le 0.5
    let cycles_needed = cycles
    break
  end
  let cycles = cycles + 8
end

echo "err_mv = $&err_mv"
echo "count_error = $&count_error"
echo "cycles_needed = $&cycles_needed"
.endc
.end
