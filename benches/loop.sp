rollingrate loop bench: the transistor loop acquires lock at N = 15 (960 MHz) from vpre in its band and runs 20 reference cycles locked
* benches/loop/bench.py puts the corner, the cells, the kit cells and .param band0_c..band2_c (the band
* that the model's band search chose) ahead of this deck. Post: benches/loop_post.py.

.include $ROOT/analog/pll_top.spice
.include $ROOT/analog/window.spice

* The dynamic nodes of the TSPC divider, the PFD's flops and the clock gate's retiming flops have no DC
* path with their clocks static: the operating point fails without a shunt. 1e9 Ohm from each node leaks about 0.4 nA from vctrl,
* about 0.4 ps of static phase at ss_hot's pump current (doc/notes/loop-op.md).
.option rshunt=1e9

.param fref=64e6 tref={1/fref}
.csparam vdd_c={vdd}

* the macro and its reference path; the reference source, ratio and hold are this deck's
.include $ROOT/benches/loop/macro.sp
Vref refs 0 pulse(0 {vdd} {tref/4} 100p 100p {tref/2-100p} {tref})
* p = 7: N = 8 + 7 = 15
Vp0 p0 0 {vdd}
Vp1 p1 0 {vdd}
Vp2 p2 0 {vdd}
* hold ties vctrl to vpre until trel, then the loop acquires by itself
.param trel={2*tref}
.csparam trel_c={trel}
Vhold hold 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0)
* start the ring from an unbalanced state (a differential ring can rest at its symmetric point)
.ic v(xpll.ckp)={vdd} v(xpll.ckn)={0.5*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let tref = 1/64e6
let trel = trel_c
let vhalf = vdd_c/2
let tchk = trel + 0.4u
let tlim = trel + 3u
let tstop = tlim + 22*tref

* final transient at tmax 20 ps, paused every 4 reference cycles from 0.4 us after release. The
* ref-to-fdiv phase is averaged over each of the last three groups of 4 cycles (one edge's interpolation
* between 20 ps steps scatters by a few ps); once the groups agree within 2 ps and each holds 4 ref and
* 4 fdiv edges, the run goes on for 21 reference cycles and stops, so the post's 20 judged cycles start
* after the phase has settled.
* only what the control section and loop.dat read: the full node set costs about 14 % of each step
save v(ref) v(fdiv) v(clk_out0) v(xpll.vctrl) v(hold) v(xpll.up) v(xpll.dn) i(vvdd)
stop when time > $&tchk
tran 20p $&tstop 0 20p
let done = 0
while done eq 0
  let tm = time
  let n = length(tm)
  let ta = tm[0,n-2]
  let tb = tm[1,n-1]
  let sr = v(ref) - vhalf
  let sra = sr[0,n-2]
  let srb = sr[1,n-1]
  let upr = (sra lt 0)*(srb ge 0)
  let tcr = tb - srb*(tb - ta)/((srb - sra)*upr + (1 - upr))
  let sf = v(fdiv) - vhalf
  let sfa = sf[0,n-2]
  let sfb = sf[1,n-1]
  let upf = (sfa lt 0)*(sfb ge 0)
  let tcf = tb - sfb*(tb - ta)/((sfb - sfa)*upf + (1 - upf))
  let tnow = tm[n-1]
  let r1 = vecmax(tcr*upr*(tcr lt tnow - tref))
  let w3 = r1 + 0.5*tref
  let w2 = w3 - 4*tref
  let w1 = w2 - 4*tref
  let w0 = w1 - 4*tref
  let cr = mean(upr*(tcr gt w0)*(tcr le w3))*(n - 1)
  let cf = mean(upf*(tcf gt w0)*(tcf le w3))*(n - 1)
  let m2 = mean(tcf*upf*(tcf gt w2)*(tcf le w3) - tcr*upr*(tcr gt w2)*(tcr le w3))*(n - 1)/4
  let m1 = mean(tcf*upf*(tcf gt w1)*(tcf le w2) - tcr*upr*(tcr gt w1)*(tcr le w2))*(n - 1)/4
  let m0 = mean(tcf*upf*(tcf gt w0)*(tcf le w1) - tcr*upr*(tcr gt w0)*(tcr le w1))*(n - 1)/4
  let drift = max(abs(m2 - m1), abs(m1 - m0))
  let tcheck = (tnow - trel)*1e6
  echo "check at $&tcheck us after release: mean phase over three groups of 4 cycles $&m0 $&m1 $&m2 s"
  delete all
  let ok = (floor(cr + 0.5) eq 12)*(floor(cf + 0.5) eq 12)*(abs(m2) lt tref/4)*(drift lt 2p)
  if ok gt 0.5
    let tend = r1 + 21*tref + tref/4
    let settled_us = (r1 - trel)*1e6
    echo "settled at $&settled_us us after release: phase $&m2 s, drift between groups $&drift s"
    stop when time > $&tend
    let done = 1
  else
    let tchk = tchk + 4*tref
    if tchk gt tlim
      echo "no settled phase by 3 us after release: the run goes on to its end"
      let done = 1
    else
      stop when time > $&tchk
    end
  end
  resume
end
let steps_final = length(time)
let steps_total = steps_final
echo "steps_final = $&steps_final"
echo "steps_total = $&steps_total"
let clk_out0 = v(clk_out0)
let ref = v(ref)
let fdiv = v(fdiv)
let vctrl = v(xpll.vctrl)
let hold = v(hold)
let up = v(xpll.up)
let dn = v(xpll.dn)
let isup = -i(vvdd)
wrdata loop.dat clk_out0 ref fdiv vctrl hold up dn isup
rusage all
.endc
.end
