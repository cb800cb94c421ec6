rollingrate loop bench: the transistor loop picks its band, locks at N = 15 (960 MHz) and runs 20+ reference cycles locked
* Bench `loop` (post: python3 benches/loop_post.py). signoff supplies the models, the leaf cells,
* .param vdd and the temperature; pll_top.spice carries the vco level (bias + ring) in its hierarchy.
*
* 1. Cost of one time step of the whole deck (D15): a 10 ns transient at tmax 5 ps, then rusage.
* 2. Band search as the architecture's rr_band does it: hold = 1 (vctrl at vpre), for a band wait
*    S = 1 reference cycle, count fdiv's rising edges over W = 6 reference cycles (tmax 40 ps: 25 steps
*    an output cycle are enough to count edges); binary search for the fastest band whose count is <= W, then the nearer of it and
*    the next band to N*fref by the frequency measured from the counted edges. Prints each band's count
*    and the chosen `band`.
* 3. Lock from the preset, as the product does it: hold = 1 ties vctrl to vpre through the filter's own
*    ladder and switch (C1 and C2 start there from the operating point) until trel = 5 reference cycles
*    (the replica bias has settled), then hold is released. The reference keeps its own phase and nothing
*    forces vctrl: the loop acquires by itself from the chosen band's vpre frequency.
* 4. The final transient: release, acquisition (tacq = 1.5 us; about 1.1 us at tt), then 23 reference
*    cycles, all at tmax 20 ps (52 steps an output cycle). One step of the whole deck costs about 17 ms
*    (doc/notes/loop-step-cost.md), so 5 ps over the 1.6 us would be 0.5 M steps and over two hours;
*    the TIE is read from edges interpolated between those steps. loop.dat for the post (last 20 cycles).

.include $ROOT/analog/pll_top.spice
.include $ROOT/analog/window.spice

* The TSPC divider's dynamic nodes and the clock gate's retiming flops have no DC path with ckd static:
* the operating point fails without a shunt. 1e10 Ohm from each node leaks 0.04 nA from vctrl, below 0.1 fs
* of static phase (doc/notes/loop-op.md).
.option rshunt=1e10

.param fref=64e6 tref={1/fref}
.csparam vdd_c={vdd} kwlo_c={kwlo} kwhi_c={kwhi}

Vvdd vdd 0 {vdd}
* ideal 64 MHz reference, 10 ps edges
Vref ref 0 pulse(0 {vdd} {tref/4} 10p 10p {tref/2-10p} {tref})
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

* ---- 1. the cost of one time step of the whole deck (D15), hold = 1 ----
tran 5p 10n 0 5p
echo "step cost run: 10 ns at tmax 5 ps"
rusage all

* ---- 2. band search at vpre: S = 1 cycle settle, W = 6 cycles counted, tmax 40 ps ----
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

* ---- 3. lock from the preset: the filter's own hold holds vctrl at vpre until trel, then hold is released ----
* The reference keeps its own phase; nothing forces vctrl. The loop acquires by itself in the chosen band.
setplot const
let trel = 5*tref
alter vtrelv dc = trel
alter vrelsel dc = 1
let tacq = 1.5u
let tstop = trel + tacq + 23*tref
rusage all

* ---- 4. final transient: hold released at trel, acquisition, then 23 reference cycles; tmax 20 ps ----
tran 20p $&tstop 0 20p
let clk_out0 = v(clk_out0)
let ref = v(ref)
let fdiv = v(fdiv)
let vctrl = v(xpll.vctrl)
let hold = v(hold)
let isup = -i(vvdd)
wrdata loop.dat clk_out0 ref fdiv vctrl hold isup
rusage all
.endc
.end
