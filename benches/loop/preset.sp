rollingrate loop bench, transistor run: the loop started in lock in the model's band and state, fdiv a known time ahead of ref
* benches/loop/bench.py puts the corner, the cells, the kit cells, .param band0_c..band2_c, hold_c and
* terror, and the .ic lines of the start ahead of this deck; pll_top.spice carries the vco level in its
* hierarchy. The operating point with those .ic lines presets every node: the ring, converter, gate and
* divider at a state taken from a run of this deck with hold asserted, vctrl and the filter's inner node
* at the model's lock state.

.include $ROOT/analog/pll_top.spice
.include $ROOT/analog/window.spice

* the TSPC divider, the PFD's flops and the gate's retiming flops need a DC path (doc/notes/loop-op.md)
.option rshunt=1e9

.param fref=64e6 tref={1/fref}
.csparam vdd_c={vdd} terror_c={terror}

.include $ROOT/benches/loop/macro.sp
* reference as in benches/loop.sp; its first edge is set once the probe has found the first fdiv edge
Vref refs 0 pulse(0 {vdd} {tref/4} 100p 100p {tref/2-100p} {tref})
* p = 7: N = 8 + 7 = 15
Vp0 p0 0 {vdd}
Vp1 p1 0 {vdd}
Vp2 p2 0 {vdd}
* released from the start in the judged run
Vhold hold 0 {hold_c*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let tref = 1/64e6
let vhalf = vdd_c/2
let nsteps = vector(2)*0
let pw = tref/2 - 100p
* probe[0]: first fdiv edge, probe[1]: delay from the source's edge to ref
let probe = vector(2)*0

* only what the control section and loop.dat read: the full node set costs about 14 % of each step
save v(ref) v(fdiv) v(clk_out0) v(xpll.vctrl) v(hold) v(xpll.up) v(xpll.dn) i(vvdd)

* probe: the same start with the reference's first edge at 30 ns, for the first fdiv edge and the
* reference path's delay; nothing differs from the judged run before the reference's first edge
let tpr = 30n
let tprobe = tpr + 2n
alter @vref[pulse] = [ 0 $&vdd_c $&tpr 100p 100p $&pw $&tref ]
tran 20p $&tprobe 0 20p
let nsteps[0] = nsteps[0] + length(time)
let tm = time
let n = length(tm)
let ta = tm[0,n-2]
let tb = tm[1,n-1]
let sf = v(fdiv) - vhalf
let sfa = sf[0,n-2]
let sfb = sf[1,n-1]
let upf = (sfa lt 0)*(sfb ge 0)*(tb lt tpr)
let tcf = tb - sfb*(tb - ta)/((sfb - sfa)*upf + (1 - upf))
let probe[0] = vecmin(tcf*upf + (1 - upf)*1)
let sr = v(ref) - vhalf
let sra = sr[0,n-2]
let srb = sr[1,n-1]
let upr = (sra lt 0)*(srb ge 0)
let tcr = tb - srb*(tb - ta)/((srb - sra)*upr + (1 - upr))
let probe[1] = vecmin(tcr*upr + (1 - upr)*1) - tpr
let up0 = v(xpll.up)[0]
let dn0 = v(xpll.dn)[0]
let tfdiv_ns = probe[0]*1e9
let tpath_ps = probe[1]*1e12
echo "probe_fdiv_ns = $&tfdiv_ns"
echo "probe_ref_path_ps = $&tpath_ps"
echo "probe: up $&up0 V and dn $&dn0 V at the start"
rusage all
delete all

setplot const
if probe[0] gt tpr
  echo "probe: no fdiv edge in the first 30 ns"
else
  * judged run: the reference's first edge terror after the first fdiv edge, settling checked every 4
  * cycles from 1 us after it as in benches/loop.sp, then 21 reference cycles
  let tdref = probe[0] + terror_c - probe[1]
  let trel = probe[0] + terror_c
  alter @vref[pulse] = [ 0 $&vdd_c $&tdref 100p 100p $&pw $&tref ]
  let tchk = trel + 1u + tref
  let tlim = trel + 3u
  let tstop = tlim + 22*tref
  * delete all above dropped the save list too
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
    echo "check at $&tcheck us after the first reference edge: mean phase over three groups of 4 cycles $&m0 $&m1 $&m2 s"
    delete all
    let ok = (floor(cr + 0.5) eq 12)*(floor(cf + 0.5) eq 12)*(abs(m2) lt tref/4)*(drift lt 2p)
    if ok gt 0.5
      let tend = r1 + 21*tref + tref/4
      let settled_us = (r1 - trel)*1e6
      echo "settled at $&settled_us us after the first reference edge: phase $&m2 s, drift between groups $&drift s"
      stop when time > $&tend
      let done = 1
    else
      let tchk = tchk + 4*tref
      if tchk gt tlim
        echo "no settled phase by 3 us after the first reference edge: the run goes on to its end"
        let done = 1
      else
        stop when time > $&tchk
      end
    end
    resume
  end
  let steps_final = length(time)
  let nsteps[0] = nsteps[0] + steps_final
  let steps_total = nsteps[0]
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
end
.endc
.end
