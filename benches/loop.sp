rollingrate loop bench: the transistor loop picks its band, locks at N = 15 (960 MHz) and runs 20+ reference cycles locked
* Bench `loop` (post: python3 benches/loop_post.py). signoff supplies the models, the leaf cells,
* .param vdd and the temperature; pll_top.spice carries the vco level (bias + ring) in its hierarchy.
*
* 1. Cost of one time step of the whole deck (D15): a short transient with hold = 1, then rusage.
* 2. Band search as the architecture's rr_band does it: hold = 1 (vctrl at vpre), for a band wait
*    S reference cycles, count fdiv's rising edges over W reference cycles; binary search for the fastest
*    band whose count is <= W, then the nearer of it and the next band to N*fref (by the measured
*    frequency at vpre). Prints each band's count and the chosen `band`.
* 3. The final transient in that band: hold = 1 for THOLD, release, lock, and run to TSTOP with
*    tmax = 5 ps (>= 200 steps an output cycle everywhere); loop.dat for the post.

.include $ROOT/analog/pll_top.spice
.include $ROOT/analog/window.spice

* The TSPC divider's dynamic nodes and the clock gate's retiming flops have no DC path with ckd static:
* the operating point fails without a shunt. 1e10 Ohm from each node leaks 0.04 nA from vctrl, 0.01 ps
* of static phase (docs/notes/loop-op.md).
.option rshunt=1e10

.param fref=64e6 tref={1/fref}
* the final run: hold released at trel, stop at tstop (lock takes about 1 us; 20 cycles are 0.31 us)
.param trel=60n tstop=2.6u

Vvdd vdd 0 {vdd}
* ideal 64 MHz reference, 10 ps edges
Vref ref 0 pulse(0 {vdd} {tref/4} 10p 10p {tref/2-10p} {tref})
Ven en 0 {vdd}
Vclken clk_en 0 {vdd}
* p = 7: N = 8 + 7 = 15
Vp0 p0 0 {vdd}
Vp1 p1 0 {vdd}
Vp2 p2 0 {vdd}
* band code from the 0/1 sources that .control alters
Vbc0 bc0 0 dc 0
Vbc1 bc1 0 dc 0
Vbc2 bc2 0 dc 0
Bb0 band0 0 V = {vdd}*v(bc0)
Bb1 band1 0 V = {vdd}*v(bc1)
Bb2 band2 0 V = {vdd}*v(bc2)
* hold: 1 throughout while relsel = 0 (cost run, band search); released at trel when relsel = 1
Vrelsel relsel 0 dc 0
Bhold hold 0 V = {vdd}*(1 - v(relsel)*min(max((time - {trel})/100p, 0), 1))

xpll vdd 0 ref en hold band0 band1 band2 p0 p1 p2 clk_en fdiv clk_out0 clk_out1 clk_out2 clk_out3 pll_top
* each clock output loaded with 0.5 pF
Cl0 clk_out0 0 0.5p
Cl1 clk_out1 0 0.5p
Cl2 clk_out2 0 0.5p
Cl3 clk_out3 0 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* ---- 1. the cost of one time step of the whole deck (D15), hold = 1 ----
tran 5p 20n 0 5p
echo "step cost run: 20 ns at tmax 5 ps"
rusage all

* ---- 2. band search at vpre: S = 8 cycles settle, W = 32 cycles counted, 50+ steps an output cycle ----
* the search's own vectors live in the const plot, which every transient's plot sees
setplot const
let bs_tref = 1/64e6
let bs_w = 32
let bs_tw0 = 8*bs_tref
let bs_tw1 = bs_tw0 + bs_w*bs_tref
let bs_tstop = bs_tw1 + bs_tref/2
let bs_floor = 4
let bs_counts = vector(8)*0 - 1
let bs_f = vector(8)*0
let bs_lo = 0
let bs_hi = 7
let bs_dead = 0
let bs_probe = -1
let bs_pass = 0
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
    tran 20p $&bs_tstop 0 20p
    let hi_f = v(fdiv) gt 0.5*v(vdd)
    let n = length(hi_f)
    let m1 = n - 1
    let m2 = n - 2
    let rise = (hi_f[1,m1] - hi_f[0,m2]) gt 0.5
    let tt = time[1,m1]
    let sel = rise*(tt ge bs_tw0)*(tt lt bs_tw1)
    let cnt = floor(mean(sel)*length(sel) + 0.5)
    let bs_counts[bs_probe] = cnt
    if cnt > 1
      let tfirst = vecmin(tt*sel + 1*(1 - sel))
      let tlast = vecmax(tt*sel)
      let bs_f[bs_probe] = 15*(cnt - 1)/(tlast - tfirst)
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
  if abs(bs_f[bs_lo + 1] - 960e6) < abs(bs_f[bs_lo] - 960e6)
    let bs_band = bs_lo + 1
  end
end
echo "band = $&bs_band"
let bs_fband = bs_f[bs_band]/1e6
echo "band_fout_mhz = $&bs_fband"
rusage all

* ---- 3. final transient in the chosen band: hold, release, lock, 20+ cycles locked; tmax 5 ps ----
let bs_b2 = floor(bs_band/4)
let bs_b1 = floor((bs_band - 4*bs_b2)/2)
let bs_b0 = bs_band - 4*bs_b2 - 2*bs_b1
alter vbc0 dc = bs_b0
alter vbc1 dc = bs_b1
alter vbc2 dc = bs_b2
alter vrelsel dc = 1
tran 5p 2.6u 0 5p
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
