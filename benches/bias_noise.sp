bias_noise: the vco's bias generator, its noise referred to vctrl, with the drawn ring as its load
.include $ROOT/analog/window.spice
.param vpre={(kwlo+kwhi)/2*vdd}
.csparam vpre={vpre}
.csparam vwlo={kwlo*vdd}
.csparam vwhi={kwhi*vdd}
.csparam vddv={vdd}
* the drawn vco has one supply: its power at the operating point is the generator's and the
* ring's standing current together
VDDS vdds 0 {vdd}
* vctrl ideal: .noise refers vbn and vbp to it
VC vctrl 0 DC {vpre} AC 1
VEN en 0 DC {vdd} PULSE(0 {vdd} 2n 100p 100p 1 2)
* band 3, N = 15 at tt
VB0 band0 0 {vdd}
VB1 band1 0 {vdd}
VB2 band2 0 0
xvco vctrl en band0 band1 band2 ckp ckn vbn vbp vdds 0 vco

.control
set num_threads=1
* the N = 15 lock region, the worst of its three points printed
let vl = vector(3)
let vl[0] = vpre - 0.04
let vl[1] = vpre
let vl[2] = vpre + 0.04
let wn = vector(3)
let fn = vector(3)
let wp = vector(3)
let fp = vector(3)
let tb = vector(3)
let tp = vector(3)
let pw = vector(3)
let k = 0
while k < 3
  alter vc dc = vl[k]
  op
  let pw[k] = -i(vdds)*vddv*1e3
  destroy all

  * vbn and vbp referred to vctrl at 1 MHz and 32 MHz
  noise v(vbn) vc lin 2 1e6 32e6
  setplot previous
  let fn[k] = 1e9*inoise_spectrum[0]
  let wn[k] = 1e9*inoise_spectrum[1]
  destroy all
  noise v(vbp) vc lin 2 1e6 32e6
  setplot previous
  let fp[k] = 1e9*inoise_spectrum[0]
  let wp[k] = 1e9*inoise_spectrum[1]
  destroy all

  * tracking: vbn/vctrl against its low-frequency value
  ac dec 20 1e5 1e10
  let g = mag(v(vbn))
  let g0 = g[0]
  meas ac f3 when g=0.7071*g0 fall=1
  let gdb = db(g/g0)
  meas ac pk max gdb
  let tb[k] = f3/1e6
  let tp[k] = pk
  destroy all
  let k = k + 1
end

alter vc dc = vwlo
op
let pwl = -i(vdds)*vddv*1e3
echo "vco_power_window_mw = $&pwl"
destroy all

* start-up at both ends of the window
let su = vector(2)
let sxm = vector(2)
let ve = vector(2)
let ve[0] = vwlo
let ve[1] = vwhi
let k = 0
while k < 2
  alter vc dc = ve[k]
  tran 10p 150n 0 20p
  * settled once rep stays within 1 % of the swing
  let err = abs(v(xvco.xbias.rep) - v(vctrl))/(vddv - ve[k])
  meas tran ts when err=0.01 fall=last
  * injector's gate, which must be off by then
  meas tran sxmax max v(xvco.xbias.sx) from=100n to=150n
  let su[k] = (ts - 2e-9)*1e9
  let sxm[k] = sxmax*1e3
  destroy all
  let k = k + 1
end

let x = vecmax(su)
echo "startup_ns = $&x"
let x = vecmax(sxm)
echo "startup_sx_mv = $&x"
let x = vecmax(wn)
echo "bias_white_nv = $&x"
let x = vecmax(fn)
echo "bias_1m_nv = $&x"
let x = vecmax(wp)
echo "vbp_white_nv = $&x"
let x = vecmax(fp)
echo "vbp_1m_nv = $&x"
let x = vecmin(tb)
echo "bias_track_mhz = $&x"
let x = vecmax(tp)
echo "bias_peak_db = $&x"
let x = vecmax(pw)
echo "vco_power_mw = $&x"
.endc
.end
