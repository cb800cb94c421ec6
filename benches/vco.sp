vco: the drawn ring's frequency in bands 7 and 0 at both ends of the control window
.include $ROOT/analog/window.spice
.include $ROOT/analog/d2s.spice
.include $ROOT/analog/div.spice
* the same operating-point options as the osc bench, for d2s's standby footers
.option noopiter
.option rshunt=3e8

VDD vdd 0 {vdd}
VDDL vddl 0 {vdd}

* vctrl through the filter's resistor and second capacitor, the band bits and en through 1 k
VC vcs 0 {kwlo*vdd}
RC vcs vctrl 6k
CC vctrl 0 5.4p
VEN ens 0 {vdd}
REN ens en 1k
VB0 b0s 0 0
RB0 b0s band0 1k
VB1 b1s 0 0
RB1 b1s band1 1k
VB2 b2s 0 0
RB2 b2s band2 1k
* points = 1: band 7 at the fast end alone (the row); points = 4: also band 7 slow and band 0 at both ends
.param points=1
VPT npt 0 {points}
RPT npt 0 1meg
VWL nwl 0 {kwlo*vdd}
RWL nwl 0 1meg
VWH nwh 0 {kwhi*vdd}
RWH nwh 0 1meg

XV vctrl en band0 band1 band2 ckp ckn vbn vbp vdd 0 vco

* the ring's load as in pll_top: d2s with its gate closed, the divider on ckd with its ratio pins high,
* on their own supply
XD ckp ckn 0 en ck ckd vddl 0 d2s
XN ckd vddl vddl vddl fdiv vddl 0 div
XCW2 ckd 0 cparasitic C=20f
.ic v(ckp)=1.2 v(ckn)=0.3

.control
set num_threads=1
let vwl = 0
let vwh = 0
let vd = 0
let npoints = 0
op
let vwl = v(nwl)
let vwh = v(nwh)
let vd = v(vdd)
let npoints = v(npt)
setplot const
* guesses (MHz) from the osc bench's schematic at tt, 1.2 V: band 7 fast, slow, band 0 fast, slow
compose guess values 2700 920 650 195
compose bits values 1 1 0 0
compose ends values 0 1 0 1
let freq = vector(4)*0
let spc = vector(4)*0
foreach i 0 1 2 3
  if $i gt npoints - 0.5
    continue
  end
  let b = bits[$i]*vd
  let vcv = vwl + (vwh - vwl)*ends[$i]
  alter VB0 dc = $&b
  alter VB1 dc = $&b
  alter VB2 dc = $&b
  alter VC dc = $&vcv
  let fg = guess[$i]*1e6
  let tries = 0
  let again = 1
  while again gt 0
    * 70 steps a guessed cycle, 14 guessed cycles; the period over the rises of ckp - ckn after the 3rd guessed cycle
    let tstp = 1/(70*fg)
    let tsto = 14/fg
    tran $&tstp $&tsto
    let d = v(ckp) - v(ckn)
    let n = length(d)
    let d0 = d[0,n-2]
    let d1 = d[1,n-1]
    let t0 = time[0,n-2]
    let t1 = time[1,n-1]
    let rise = (d0 lt 0)*(d1 ge 0)*(t1 gt 3/fg)
    let tx = t1 - d1*(t1 - t0)/((d1 - d0)*rise + (1 - rise))
    let count = mean(rise)*(n - 1)
    let fm = 0
    if count gt 3.5
      let fm = (count - 1)/(vecmax(tx*rise) - vecmin(tx*rise + (1 - rise)))
    end
    let tries = tries + 1
    let again = 0
    if tries lt 4
      if fm eq 0
        let fg = fg/3
        let again = 1
      else
        if fm/fg gt 1.3
          let fg = fm
          let again = 1
        end
      end
    end
  end
  let freq[$i] = fm/1e6
  if fm gt 0
    let spc[$i] = 1/(tstp*fm)
  end
end
let fmax = freq[0]
let f7slow = freq[1]
let f0fast = freq[2]
let fmin = freq[3]
echo "fmax_mhz = $&fmax"
let spcmin = spc[0]
if npoints gt 1.5
  let spcmin = vecmin(spc)
  echo "b7_slow_mhz = $&f7slow"
  echo "b0_fast_mhz = $&f0fast"
  echo "b0_slow_mhz = $&fmin"
end
echo "steps_per_cycle_min = $&spcmin"
.endc
.end
