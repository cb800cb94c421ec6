rollingrate loop bench: the transistor loop picks its band, locks at N = 15 (960 MHz) and runs 20 reference cycles locked
* signoff supplies the models, the leaf cells, .param vdd and the temperature; pll_top.spice carries
* the vco level in its hierarchy. Post: benches/loop_post.py.

.include $ROOT/analog/pll_top.spice
.include $ROOT/analog/window.spice

* The dynamic nodes of the TSPC divider, the PFD's flops and the clock gate's retiming flops have no DC
* path with their clocks static: the operating point fails without a shunt. 1e9 Ohm from each node leaks about 0.4 nA from vctrl,
* about 0.4 ps of static phase at ss_hot's pump current (doc/notes/loop-op.md).
.option rshunt=1e9

.param fref=64e6 tref={1/fref}
.csparam vdd_c={vdd} kwlo_c={kwlo} kwhi_c={kwhi}

Vvdd vdd 0 {vdd}

* reference: 100 ps edges behind 100 ohm, then two kit inverters on their own supply (kept out of the macro's power)
Vddr vddr 0 {vdd}
Vref refs 0 pulse(0 {vdd} {tref/4} 100p 100p {tref/2-100p} {tref})
Rref refs refr 100
xrefa refm refr vddr 0 sg13g2_inv_2
xrefb ref refm vddr 0 sg13g2_inv_2
Ven en 0 {vdd}
Vclken clk_en 0 {vdd}
* p = 7: N = 8 + 7 = 15
Vp0 p0 0 {vdd}
Vp1 p1 0 {vdd}
Vp2 p2 0 {vdd}
* band code from the 0/1 sources that the control section alters
Vbc0 bc0 0 dc 0
Vbc1 bc1 0 dc 0
Vbc2 bc2 0 dc 0
Bb0 band0 0 V = {vdd}*v(bc0)
Bb1 band1 0 V = {vdd}*v(bc1)
Bb2 band2 0 V = {vdd}*v(bc2)
* release: rel ramps 0 -> 1 at v(trelv) (100 ps) when relsel = 1; hold = 1 - rel (hold = 1 throughout while relsel = 0)
Vrelsel relsel 0 dc 0
Vtrelv trelv 0 dc 20n
Brel rel 0 V = v(relsel)*min(max((time - v(trelv))/100p, 0), 1)
Bhold hold 0 V = {vdd}*(1 - v(rel))

xpll vdd 0 ref en hold band0 band1 band2 p0 p1 p2 clk_en fdiv clk_out0 clk_out1 clk_out2 clk_out3 pll_top
* start the ring from an unbalanced state (a differential ring can rest at its symmetric point)
.ic v(xpll.ckp)={vdd} v(xpll.ckn)={0.5*vdd}
* each clock output loaded with 0.5 pF
Cl0 clk_out0 0 0.5p
Cl1 clk_out1 0 0.5p
Cl2 clk_out2 0 0.5p
Cl3 clk_out3 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* the search's own vectors live in the const plot, which every transient's plot sees
setplot const
let tref = 1/64e6
let nratio = 15
let ftarget = nratio*64e6
let nsteps = vector(2)*0

* cost of one time step of the whole deck (D15), hold = 1
tran 5p 10n 0 5p
let nsteps[0] = nsteps[0] + length(time)
echo "step cost run: 10 ns at tmax 5 ps"
rusage all

* band search at vpre: S = 1 cycle settle, W = 6 cycles counted, tmax 40 ps
setplot const
let bs_w = 6
let bs_tw0 = tref
let bs_tw1 = bs_tw0 + bs_w*tref
let bs_tstop = bs_tw1 + tref/2
let bs_floor = 2
let bs_counts = vector(8)*0 - 1
let bs_f = vector(8)*0
let bs_lo = 0
let bs_hi = 7
let bs_dead = 0
let bs_probe = -1
let bs_pass = 0
let bs_band = 0
let bs_fband = 0
* pass 0: binary search while lo < hi for the fastest band with count <= W; pass 1: measure lo+1 too
while bs_pass < 2
  if bs_pass eq 0
    if bs_lo < bs_hi
      let bs_probe = floor((bs_lo + bs_hi + 1)/2)
    else
      let bs_pass = 1
    end
  end
  if bs_pass eq 1
    let bs_probe = bs_lo + 1
    let bs_pass = 2
    if bs_probe > 7
      break
    end
  end
  if bs_counts[bs_probe] < 0
    let bs_b2 = floor(bs_probe/4)
    let bs_b1 = floor((bs_probe - 4*bs_b2)/2)
    let bs_b0 = bs_probe - 4*bs_b2 - 2*bs_b1
    alter vbc0 dc = bs_b0
    alter vbc1 dc = bs_b1
    alter vbc2 dc = bs_b2
    tran 40p $&bs_tstop 0 40p
    let nsteps[0] = nsteps[0] + length(time)
    let sd = v(fdiv) - 0.5*v(vdd)
    let n = length(sd)
    let m1 = n - 1
    let m2 = n - 2
    let sa = sd[0,m2]
    let sb = sd[1,m1]
    let ta = time[0,m2]
    let tb = time[1,m1]
    let up = (sa lt 0)*(sb ge 0)*(tb ge bs_tw0)*(tb lt bs_tw1)
    let den = (sb - sa)*up + (1 - up)
    let tc = tb - sb*(tb - ta)/den
    let cnt = floor(mean(up)*(n - 1) + 0.5)
    let bs_counts[bs_probe] = cnt
    if cnt > 1
      let tfirst = vecmin(tc*up + (1 - up)*1)
      let tlast = vecmax(tc*up)
      let bs_f[bs_probe] = nratio*(cnt - 1)/(tlast - tfirst)
    end
    let fmhz = bs_f[bs_probe]/1e6
    echo "band_search: band $&bs_probe fdiv edges $&cnt in $&bs_w reference cycles, fout at vpre $&fmhz MHz"
    if cnt < bs_floor
      echo "band_search: count below the floor in band $&bs_probe: dead ring or failing divider"
      let bs_dead = 1
    end
  end
  if bs_pass eq 0
    if bs_counts[bs_probe] > bs_w
      let bs_hi = bs_probe - 1
    else
      let bs_lo = bs_probe
    end
  end
end
let bs_band = bs_lo
if bs_lo < 7
  if abs(bs_f[bs_lo + 1] - ftarget) < abs(bs_f[bs_lo] - ftarget)
    let bs_band = bs_lo + 1
  end
end
echo "band = $&bs_band"
let bs_fband = bs_f[bs_band]/1e6
echo "band_fout_mhz = $&bs_fband"
let bs_b2 = floor(bs_band/4)
let bs_b1 = floor((bs_band - 4*bs_b2)/2)
let bs_b0 = bs_band - 4*bs_b2 - 2*bs_b1
alter vbc0 dc = bs_b0
alter vbc1 dc = bs_b1
alter vbc2 dc = bs_b2
rusage all

* lock from the preset: hold ties vctrl to vpre until trel, then the loop acquires by itself
setplot const
let trel = 5*tref
alter vtrelv dc = trel
alter vrelsel dc = 1
let vhalf = vdd_c/2
let tchk = trel + 0.4u
let tlim = trel + 3u
let tstop = tlim + 22*tref
rusage all

* final transient at tmax 20 ps, paused every 4 reference cycles from 0.4 us after release. The
* ref-to-fdiv phase is averaged over each of the last three groups of 4 cycles (one edge's interpolation
* between 20 ps steps scatters by a few ps); once the groups agree within 2 ps and each holds 4 ref and
* 4 fdiv edges, the run goes on for 21 reference cycles and stops, so the post's 20 judged cycles start
* after the phase has settled.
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
.endc
.end
