divck: d2s and the divider count every ratio at 1.2 times the ring's highest frequency (D12)
* Part 1: bias + ring at band 7 with vctrl at the window's fast end (vwlo = kwlo*vdd), its
* outputs loaded by a d2s as in pll_top, from the operating point and .ic as in the osc bench
* (the test chain below is unpowered): f_max from rising crossings of ckp - ckn after 4 cycles
* of settling, >= 60 steps a guessed cycle (a run more than 15 % off its guess is run again);
* the ring's levels (highest and lowest ckp) are kept.
* Part 2: the ring is switched off and an ideal differential sine with the ring's levels at
* ftest = 1.2*f_max drives a second d2s (en = clk_en = vdd); its ckd clocks the divider.
* It starts from uic (TSPC nodes float at DC; see doc/notes/divck-operating-point.md).
* For each p = 0..7 (N = 8..15) the divider runs 3*N input cycles + 10 ns from power-up, which
* are discarded, then 4*N more; every fdiv period in them must be N input cycles (within a
* quarter cycle), and at least three periods must be seen. failures = number of N that were wrong.
.include $ROOT/analog/window.spice
.param ringon=1 srcon=0 ftest=2e9 vhi=1.2 vlo=0.3 code=0
* ring and bias (part 1)
VDDR vddr 0 {ringon*vdd}
VEN en 0 {ringon*vdd}
VC vctrl 0 {ringon*kwlo*vdd}
VB7 band 0 {ringon*vdd}
XB vctrl en vbn vbp vddr 0 bias
XR vbn vbp band band band ckp ckn vddr 0 ring
XDL ckp ckn 0 en ckl ckdl vddr 0 d2s
.ic v(ckp)=1.2 v(ckn)=0.3
* ideal differential clock with the ring's levels, d2s and divider (part 2)
VDD vdd 0 {srcon*vdd}
VSP tp 0 sin({(vhi+vlo)/2} {srcon*(vhi-vlo)/2} {ftest} 0 0 0)
VSN tn 0 sin({(vhi+vlo)/2} {srcon*(vhi-vlo)/2} {ftest} 0 0 180)
XD tp tn vdd vdd ck ckd vdd 0 d2s
VP0 p0 0 {srcon*vdd*(code - 2*floor(code/2))}
VP1 p1 0 {srcon*vdd*(floor(code/2) - 2*floor(code/4))}
VP2 p2 0 {srcon*vdd*floor(code/4)}
XV ckd p0 p1 p2 fdiv vdd 0 div

.control
set num_threads=1
* state that must outlive each analysis's plot is kept in shell variables (set), not vectors
* --- part 1: the ring's highest frequency at this corner ---
set fgv = 2.2e9
set fmv = 0
set tries = 0
set again = 1
while $again gt 0
  let fg = $fgv
  let tstp = 1/(60*fg)
  let tsto = 12/fg
  reset
  tran $&tstp $&tsto
  let tset = 4/fg
  let tm = time
  let s = v(ckp) - v(ckn)
  let n = length(s)
  let sa = s[0,n-2]
  let sb = s[1,n-1]
  let ta = tm[0,n-2]
  let tb = tm[1,n-1]
  let up = (sa lt 0)*(sb ge 0)*(tb gt tset)
  let den = (sb - sa)*up + (1 - up)
  let tc = tb - sb*(tb - ta)/den
  let nc = mean(up)*(n - 1)
  let tl = vecmax(tc*up)
  let tf = vecmin(tc*up + (1 - up)*1)
  let fm = 0
  if nc gt 2.5
    let fm = (nc - 1)/(tl - tf)
  end
  set fmv = "$&fm"
  let tr = $tries + 1
  set tries = "$&tr"
  set again = 0
  if $tries lt 3
    if fm eq 0
      let fg = fg/3
      set fgv = "$&fg"
      set again = 1
    end
    if fm gt 0
      if abs(fm/fg - 1) gt 0.15
        set fgv = "$&fm"
        set again = 1
      end
    end
  end
end
let w = tm gt tset
let rhi = vecmax(v(ckp)*w)
let rlo = vecmin(v(ckp)*w + (1 - w)*10)
let fmax_mhz = fm/1e6
let ftest = 1.2*fm
let ftest_mhz = ftest/1e6
set ftv = "$&ftest"
echo "fmax_mhz = $&fmax_mhz"
echo "ftest_mhz = $&ftest_mhz"
echo "ring_hi_v = $&rhi"
echo "ring_lo_v = $&rlo"
* --- part 2: every ratio at ftest ---
alterparam ringon = 0
alterparam srcon = 1
alterparam ftest = $&ftest
alterparam vhi = $&rhi
alterparam vlo = $&rlo
set failv = 0
set spcv = 1000
if fm eq 0
  set failv = 8
end
if fm gt 0
  foreach c 0 1 2 3 4 5 6 7
    alterparam code = $c
    reset
    let ftest = $ftv
    let nn = 8 + $c
    let tstp = 1/(50*ftest)
    let tsto = 10e-9 + 7*nn/ftest
    tran $&tstp $&tsto uic
    let ftest = $ftv
    let nn = 8 + $c
    let tset = 10e-9 + 3*nn/ftest
    let tm = time
    let vh = v(vdd)[length(tm)-1]/2
    let s = v(fdiv) - vh
    let n = length(s)
    let spc = n/(7*nn + 10e-9*ftest)
    if spc lt $spcv
      set spcv = "$&spc"
    end
    let sa = s[0,n-2]
    let sb = s[1,n-1]
    let tb = tm[1,n-1]
    let up = (sa lt 0)*(sb ge 0)*(tb gt tset)
    let nc = floor(mean(up)*(n - 1) + 0.5)
    let bad = 0
    if nc lt 3.5
      let bad = 1
    end
    if bad eq 0
      * every rising crossing after tset, in turn: its period in input cycles
      let k0 = floor(mean((sa lt 0)*(sb ge 0)*(tb le tset))*(n - 1) + 0.5)
      let k = k0 + 1
      let kend = k0 + nc
      let tprev = 0
      let np = 0
      let worst = nn
      while k le kend
        meas tran tk when v(fdiv)=$&vh rise=$&k
        if np gt 0
          let per = (tk - tprev)*ftest
          if abs(per - nn) gt abs(worst - nn)
            let worst = per
          end
          if abs(per - nn) gt 0.25
            let bad = 1
          end
        end
        let tprev = tk
        let np = np + 1
        let k = k + 1
      end
      echo "divck N = $&nn: $&np edges, worst period $&worst cycles"
    end
    if bad gt 0
      echo "divck N = $&nn: wrong"
    end
    let fl = $failv + bad
    set failv = "$&fl"
  end
end
echo "steps_per_cycle_min = $spcv"
echo "failures = $failv"
.endc
.end
