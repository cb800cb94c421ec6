div: the drawn divider counts every ratio at fck, 1.2 times the ring's top at the corner (D12)
* ckd comes from a square clock through two kit inverters (inv_1, inv_2), since the inv_2 is a little
* weaker than the converter's ckd driver (3/1.5 um), with pll_top's 20 fF of ckd wire. fdiv drives the
* inputs of pll_top's dlygate4sd2_1 and buf_8. p steps through 0..7 (N = 8..15), each held for 6*N
* input cycles after the first 1 ns: the first 2*N after each change are discarded, and every fdiv
* period in the other 4*N must be N input cycles within a quarter cycle.
.csparam fck={fck}
.param tr=20p
.param ts1={1n + 48/fck} ts2={ts1 + 54/fck} ts3={ts2 + 60/fck} ts4={ts3 + 66/fck}
.param ts5={ts4 + 72/fck} ts6={ts5 + 78/fck} ts7={ts6 + 84/fck}

VDD vdd 0 {vdd}
Vck cks 0 pulse(0 {vdd} 0.5n 30p 30p {0.5/fck - 30p} {1/fck})
Xi1 ckb cks vdd 0 sg13g2_inv_1
Xi2 ckd ckb vdd 0 sg13g2_inv_2
XCd ckd 0 cparasitic C=20f

VP0 p0 0 pwl(0 0 {ts1} 0 {ts1+tr} {vdd} {ts2} {vdd} {ts2+tr} 0 {ts3} 0 {ts3+tr} {vdd}
+ {ts4} {vdd} {ts4+tr} 0 {ts5} 0 {ts5+tr} {vdd} {ts6} {vdd} {ts6+tr} 0 {ts7} 0 {ts7+tr} {vdd})
VP1 p1 0 pwl(0 0 {ts2} 0 {ts2+tr} {vdd} {ts4} {vdd} {ts4+tr} 0 {ts6} 0 {ts6+tr} {vdd})
VP2 p2 0 pwl(0 0 {ts4} 0 {ts4+tr} {vdd})

XV ckd p0 p1 p2 fdiv vdd 0 div
Xfp fdivp fdiv vdd 0 sg13g2_dlygate4sd2_1
Xfo fdivo fdiv vdd 0 sg13g2_buf_8
XCp fdivp 0 cparasitic C=10f
XCo fdivo 0 cparasitic C=30f

* the dynamic nodes have no DC path with the clock still (doc/notes/divck-operating-point.md)
.option rshunt=1e8

.control
set num_threads=1
let tstp = 1/(50*fck)
let tsto = 1e-9 + 552/fck
tran $&tstp $&tsto
let vh = v(vdd)[length(time)-1]/2
let s = v(fdiv) - vh
let n = length(s)
let sa = s[0,n-2]
let sb = s[1,n-1]
let tb = time[1,n-1]
let rise = (sa lt 0)*(sb ge 0)
set failv = 0
set checked = 0
let tseg = 1e-9
foreach c 0 1 2 3 4 5 6 7
  let nn = 8 + $c
  let tset = tseg + 2*nn/fck
  let tsend = tseg + 6*nn/fck
  let nc = floor(mean(rise*(tb gt tset)*(tb le tsend))*(n - 1) + 0.5)
  let k0 = floor(mean(rise*(tb le tset))*(n - 1) + 0.5)
  let bad = 0
  let np = 0
  let worst = nn
  if nc lt 3.5
    let bad = 1
  end
  if bad eq 0
    * every rising crossing in the window in turn: its period in input cycles
    let k = k0 + 1
    let tprev = 0
    while k le k0 + nc
      meas tran tk when v(fdiv)=$&vh rise=$&k
      if k gt k0 + 1
        let per = (tk - tprev)*fck
        if abs(per - nn) gt abs(worst - nn)
          let worst = per
        end
        if abs(per - nn) gt 0.25
          let bad = 1
        end
        let np = np + 1
      end
      let tprev = tk
      let k = k + 1
    end
  end
  echo "div N = $&nn: $&np periods, worst $&worst cycles"
  let fl = $failv + bad
  set failv = "$&fl"
  let ch = $checked + np
  set checked = "$&ch"
  let tseg = tsend
end
echo "failures = $failv"
echo "periods_checked = $checked"
.endc
.end
