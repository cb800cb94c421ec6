divck: d2s and the divider count every ratio at 1.2 times the ring's highest frequency (D12)
* Part 1: the ring at band 7 with vctrl at the window's fast end (vwlo = kwlo*vdd) drives the d2s and
* divider as in pll_top; f_max from rising crossings of ckp - ckn after 4 cycles, >= 60 steps a guessed
* cycle (rerun when more than 15 % off its guess); the ring's highest and lowest ckp are kept.
* Part 2: the ring is taken out and a differential sine at ftest = 1.2*f_max with the ring's
* levels drives the same d2s through 200 ohm, in one run from its operating point. p steps through
* 0..7 (N = 8..15), each held for 6*N input cycles after the first 1 ns: the first 2*N after each
* change are discarded, and every fdiv period in the other 4*N must be N input cycles (within a
* quarter cycle), with at least three periods seen. failures = number of N that were wrong.
.include $ROOT/analog/window.spice
.param ringon=1 ftest=2e9 vhi=1.2 vlo=0.3

* part 2 drops the vco from the circuit: it would cost 40 % of every time step
.if (ringon == 1)
* the vco (part 1)
VDDR vddr 0 {vdd}
VEN en 0 {vdd}
VC vctrl 0 {kwlo*vdd}
VB7 band 0 {vdd}
XVCO vctrl en band band band ckp ckn vbn vbp vddr 0 vco
.ic v(ckp)=1.2 v(ckn)=0.3
.else
* differential sine with the ring's levels behind 200 ohm (part 2)
VSP tp 0 sin({(vhi+vlo)/2} {(vhi-vlo)/2} {ftest} 0 0 0)
VSN tn 0 sin({(vhi+vlo)/2} {(vhi-vlo)/2} {ftest} 0 0 180)
RSP tp ckp 200
RSN tn ckn 200
.endif

* d2s and divider, always powered
VDD vdd 0 {vdd}
XD ckp ckn vdd vdd ck ckd vdd 0 d2s
* p = 0..7, each for 6*N input cycles
.param vp={(1 - ringon)*vdd} tr=20p
.param ts1={1n + 48/ftest} ts2={ts1 + 54/ftest} ts3={ts2 + 60/ftest} ts4={ts3 + 66/ftest}
.param ts5={ts4 + 72/ftest} ts6={ts5 + 78/ftest} ts7={ts6 + 84/ftest}
VP0 p0 0 pwl(0 0 {ts1} 0 {ts1+tr} {vp} {ts2} {vp} {ts2+tr} 0 {ts3} 0 {ts3+tr} {vp}
+ {ts4} {vp} {ts4+tr} 0 {ts5} 0 {ts5+tr} {vp} {ts6} {vp} {ts6+tr} 0 {ts7} 0 {ts7+tr} {vp})
VP1 p1 0 pwl(0 0 {ts2} 0 {ts2+tr} {vp} {ts4} {vp} {ts4+tr} 0 {ts6} 0 {ts6+tr} {vp})
VP2 p2 0 pwl(0 0 {ts4} 0 {ts4+tr} {vp})
XV ckd p0 p1 p2 fdiv vdd 0 div
* The dynamic nodes of the TSPC divider and flops have no DC path with the clock static: without a
* shunt the operating point of part 2 fails (doc/notes/divck-operating-point.md), and 1e10 was too
* weak at the hot crossings (doc/notes/crossings-divck-operating-point.md).
.option rshunt=1e8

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
alterparam ftest = $&ftest
alterparam vhi = $&rhi
alterparam vlo = $&rlo
reset
set failv = 0
set spcv = 1000
if fm eq 0
  set failv = 8
end
if fm gt 0
  let ftest = $ftv
  let tstp = 1/(50*ftest)
  let tsto = 1e-9 + 552/ftest
  tran $&tstp $&tsto
  let ftest = $ftv
  let tm = time
  let vh = v(vdd)[length(tm)-1]/2
  let s = v(fdiv) - vh
  let n = length(s)
  let spc = n/(552 + 1e-9*ftest)
  set spcv = "$&spc"
  let sa = s[0,n-2]
  let sb = s[1,n-1]
  let tb = tm[1,n-1]
  let rise = (sa lt 0)*(sb ge 0)
  let tseg = 1e-9
  foreach c 0 1 2 3 4 5 6 7
    let nn = 8 + $c
    let tset = tseg + 2*nn/ftest
    let tsend = tseg + 6*nn/ftest
    let nc = floor(mean(rise*(tb gt tset)*(tb le tsend))*(n - 1) + 0.5)
    let bad = 0
    if nc lt 3.5
      let bad = 1
    end
    if bad eq 0
      * every rising crossing after tset, in turn: its period in input cycles
      let k0 = floor(mean(rise*(tb le tset))*(n - 1) + 0.5)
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
    let tseg = tsend
  end
end
echo "steps_per_cycle_min = $spcv"
echo "failures = $failv"
.endc
.end
