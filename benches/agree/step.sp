rollingrate agree bench: the transistor loop started in lock at N = 14 in N = 15's band, a reference phase step of Tref/8, then the ratio step 14 -> 15
* benches/agree/bench.py puts the corner, the cells, the kit cells, .param band0_c..band2_c, hold_c,
* phase, kstep, kreq and kend, and the .ic lines of the start ahead of this deck. Reference edges are
* counted from the first one at the PFD (edge 0).

.include $ROOT/analog/pll_top.spice
.include $ROOT/analog/window.spice
.include $ROOT/benches/loop/macro.sp

* the TSPC divider, the PFD's flops and the gate's retiming flops need a DC path (doc/notes/loop-op.md)
.option rshunt=1e9

.param fref=64e6 tref={1/fref}
.csparam vdd_c={vdd} phase_c={phase} kstep_c={kstep} kreq_c={kreq} kend_c={kend}

* reference: the source switches from refa to refb, a copy Tref/8 later, while both are low
Vrefa refa 0 pulse(0 {vdd} {tref/4} 100p 100p {tref/2-100p} {tref})
Vrefb refb 0 pulse(0 {vdd} {tref/4+tref/8} 100p 100p {tref/2-100p} {tref})
Vsel sel 0 pulse(0 1 1 10p 10p 1 2)
Bref refs 0 V = v(refa)*(1 - v(sel)) + v(refb)*v(sel)

* p = 6 (N = 14) until the request reaches p0, launched by a kit flip-flop at fdiv's fall as the logic does
Vp1 p1 0 {vdd}
Vp2 p2 0 {vdd}
Vreq reqs 0 pulse(0 {vdd} 1 100p 100p 1 2)
Rreq reqs req 500
Vrst rsts 0 pwl(0 0 2n 0 2.1n {vdd})
Rrst rsts rstb 500
xfdb fdivb fdiv vddr 0 sg13g2_inv_1
xq p0 p0b fdivb req rstb vddr 0 sg13g2_dfrbp_1

Vhold hold 0 {hold_c*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
setplot const
let tref = 1/64e6
let vhalf = vdd_c/2
let pw = tref/2 - 100p
let nsteps = 0
let probe = vector(2)*0

save v(ref) v(fdiv) v(clk_out0) v(xpll.vctrl) v(p0)

* probe: the reference's first edge at 30 ns, for the first fdiv edge and the reference path's delay;
* nothing differs from the judged run before the reference's first edge
let tpr = 30n
let tprobe = tpr + 2n
alter @vrefa[pulse] = [ 0 $&vdd_c $&tpr 100p 100p $&pw $&tref ]
tran 20p $&tprobe 0 20p
let nsteps = nsteps + length(time)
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
let tfdiv_ns = probe[0]*1e9
let tpath_ps = probe[1]*1e12
echo "probe_fdiv_ns = $&tfdiv_ns"
echo "probe_ref_path_ps = $&tpath_ps"
rusage all
delete all

setplot const
if probe[0] gt tpr
  echo "probe: no fdiv edge in the first 30 ns"
else
  * edge 0 at the PFD phase_c before the first fdiv edge (the model's phase at its start)
  let t0 = probe[0] - phase_c
  let tsrc = t0 - probe[1]
  let tsrcb = tsrc + tref/8
  let tsw = tsrc + (kstep_c - 0.25)*tref
  let treq = tsrc + (kreq_c - 0.25)*tref + tref/8
  let tstop = t0 + kend_c*tref + tref/8 + tref/4
  alter @vrefa[pulse] = [ 0 $&vdd_c $&tsrc 100p 100p $&pw $&tref ]
  alter @vrefb[pulse] = [ 0 $&vdd_c $&tsrcb 100p 100p $&pw $&tref ]
  alter @vsel[pulse] = [ 0 1 $&tsw 10p 10p 1 2 ]
  alter @vreq[pulse] = [ 0 $&vdd_c $&treq 100p 100p 1 2 ]
  save v(ref) v(fdiv) v(clk_out0) v(xpll.vctrl) v(p0)
  tran 20p $&tstop 0 20p
  let steps_final = length(time)
  let steps_total = nsteps + steps_final
  echo "steps_final = $&steps_final"
  echo "steps_total = $&steps_total"
  let ref = v(ref)
  let fdiv = v(fdiv)
  let clk_out0 = v(clk_out0)
  let vctrl = v(xpll.vctrl)
  let p0 = v(p0)
  wrdata agree.dat ref fdiv clk_out0 vctrl p0
  rusage all
end
.endc
.end
