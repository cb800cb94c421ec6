pump: charge per reference cycle, current and up/dn match of cp, driven by the pfd and biased by the vco's generator
.include $ROOT/analog/window.spice
* plain Newton fails on every operating point of this deck and gmin stepping finds it: skip the
* plain attempt (the same operating points within the tolerances, 14 % less run time)
.option noopiter
.param vwlo={kwlo*vdd} vwhi={kwhi*vdd} vpre={(kwlo+kwhi)/2*vdd}
.param tref=15.625n tedge=100p td0=2n dly=4n
.csparam vwlo={vwlo}
.csparam vwhi={vwhi}
.csparam vpre={vpre}
.csparam vddv={vdd}
.csparam tref={tref}
.csparam td0={td0}
.csparam dly={dly}
Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}
* vctrl ideal, so its current is the pump's output
Vc vctrl 0 DC {vpre} AC 1
Vhold hold 0 0

* edge generator and the inputs' drivers, as pads and divider drive the pfd
* cycle 1 with fdiv late by dly (up alone), cycle 2 with ref late by dly (dn alone), the rest aligned
Vrs rs 0 PWL(0 0 {td0+0*tref} 0 {td0+0*tref+tedge} {vdd} {td0+0*tref+tref/2} {vdd} {td0+0*tref+tref/2+tedge} 0 {td0+1*tref} 0 {td0+1*tref+tedge} {vdd} {td0+1*tref+tref/2} {vdd} {td0+1*tref+tref/2+tedge} 0 {td0+2*tref+dly} 0 {td0+2*tref+dly+tedge} {vdd} {td0+2*tref+dly+tref/2} {vdd} {td0+2*tref+dly+tref/2+tedge} 0 {td0+3*tref} 0 {td0+3*tref+tedge} {vdd} {td0+3*tref+tref/2} {vdd} {td0+3*tref+tref/2+tedge} 0 {td0+4*tref} 0 {td0+4*tref+tedge} {vdd} {td0+4*tref+tref/2} {vdd} {td0+4*tref+tref/2+tedge} 0 {td0+5*tref} 0 {td0+5*tref+tedge} {vdd} {td0+5*tref+tref/2} {vdd} {td0+5*tref+tref/2+tedge} 0 {td0+6*tref} 0 {td0+6*tref+tedge} {vdd} {td0+6*tref+tref/2} {vdd} {td0+6*tref+tref/2+tedge} 0 {td0+7*tref} 0 {td0+7*tref+tedge} {vdd} {td0+7*tref+tref/2} {vdd} {td0+7*tref+tref/2+tedge} 0 {td0+8*tref} 0 {td0+8*tref+tedge} {vdd} {td0+8*tref+tref/2} {vdd} {td0+8*tref+tref/2+tedge} 0 {td0+9*tref} 0 {td0+9*tref+tedge} {vdd} {td0+9*tref+tref/2} {vdd} {td0+9*tref+tref/2+tedge} 0 {td0+10*tref} 0 {td0+10*tref+tedge} {vdd} {td0+10*tref+tref/2} {vdd} {td0+10*tref+tref/2+tedge} 0)
Vfs fs 0 PWL(0 0 {td0+0*tref} 0 {td0+0*tref+tedge} {vdd} {td0+0*tref+tref/2} {vdd} {td0+0*tref+tref/2+tedge} 0 {td0+1*tref+dly} 0 {td0+1*tref+dly+tedge} {vdd} {td0+1*tref+dly+tref/2} {vdd} {td0+1*tref+dly+tref/2+tedge} 0 {td0+2*tref} 0 {td0+2*tref+tedge} {vdd} {td0+2*tref+tref/2} {vdd} {td0+2*tref+tref/2+tedge} 0 {td0+3*tref} 0 {td0+3*tref+tedge} {vdd} {td0+3*tref+tref/2} {vdd} {td0+3*tref+tref/2+tedge} 0 {td0+4*tref} 0 {td0+4*tref+tedge} {vdd} {td0+4*tref+tref/2} {vdd} {td0+4*tref+tref/2+tedge} 0 {td0+5*tref} 0 {td0+5*tref+tedge} {vdd} {td0+5*tref+tref/2} {vdd} {td0+5*tref+tref/2+tedge} 0 {td0+6*tref} 0 {td0+6*tref+tedge} {vdd} {td0+6*tref+tref/2} {vdd} {td0+6*tref+tref/2+tedge} 0 {td0+7*tref} 0 {td0+7*tref+tedge} {vdd} {td0+7*tref+tref/2} {vdd} {td0+7*tref+tref/2+tedge} 0 {td0+8*tref} 0 {td0+8*tref+tedge} {vdd} {td0+8*tref+tref/2} {vdd} {td0+8*tref+tref/2+tedge} 0 {td0+9*tref} 0 {td0+9*tref+tedge} {vdd} {td0+9*tref+tref/2} {vdd} {td0+9*tref+tref/2+tedge} 0 {td0+10*tref} 0 {td0+10*tref+tedge} {vdd} {td0+10*tref+tref/2} {vdd} {td0+10*tref+tref/2+tedge} 0)
Rr rs r0 200
Rf fs f0 200
xir1 r1 r0 vdd 0 sg13g2_inv_1
xir2 ref r1 vdd 0 sg13g2_inv_2
xif1 f1 f0 vdd 0 sg13g2_inv_1
xif2 fdiv f1 vdd 0 sg13g2_inv_2

xpfd ref fdiv hold up upb dn dnb vdd 0 pfd
* the vco for its bias generator, the ring held still (ckp and ckn tied high, band 0)
xvco vctrl vdd 0 0 0 vdd vdd vbn vbp vdd 0 vco
xcp up upb dn dnb vctrl vbn vbp vddcp 0 cp

.control
set num_threads=1
let vl = vector(3)
let vl[0] = vwlo
let vl[1] = vpre
let vl[2] = vwhi
let iu = vector(3)
let id = vector(3)
let sw = vector(3)
let qs = vector(3)
let ri = vector(3)
let pq = vector(3)
let tshort = td0 + 2*tref + dly + 0.2e-9
let tlong = td0 + 11*tref
let tq0 = td0 + 6.5*tref
let tq1 = td0 + 10.5*tref
let tr0 = td0 + 0.5*tref
let tr1 = td0 + 0.5*tref + 5e-9
let tu0 = td0 + tref + 1.5e-9
let tu1 = td0 + tref + dly - 0.5e-9
let td0n = td0 + 2*tref + 1.5e-9
let td1n = td0 + 2*tref + dly - 0.5e-9
let ti0 = td0 + 8*tref + 2e-9
let ti1 = td0 + 8*tref + 12e-9
let k = 0
while k < 3
  alter vc dc = vl[k]
  * vpre: eleven cycles, net charge over the aligned cycles 7..10
  if k = 1
    tran 1p $&tlong 0 40p
    meas tran qa integ i(vc) from=$&tq0 to=$&tq1
    meas tran ria avg i(vc) from=$&ti0 to=$&ti1
    meas tran ps avg i(vddcp) from=$&tq0 to=$&tq1
    let qs[k] = qa
    let ri[k] = abs(ria)
    let pq[k] = -ps*vddv
  else
    * window ends: to the end of the lone dn pulse
    tran 1p $&tshort 0 40p
  end
  meas tran iua avg i(vc) from=$&tu0 to=$&tu1
  meas tran ida avg i(vc) from=$&td0n to=$&td1n
  * replica output half a cycle after the first edge
  meas tran rep avg v(xvco.xbias.rep) from=$&tr0 to=$&tr1
  let iu[k] = -iua
  let id[k] = ida
  let sw[k] = 100*abs(rep - vl[k])/(vddv - vl[k])
  destroy all
  let k = k + 1
end
let q4 = qs[1]
let ii = ri[1]
let pw = pq[1]

* output capacitance at vpre, ref and fdiv low
alter vc dc = vpre
op
ac lin 1 1e6 1e6
let cv = abs(imag(i(vc)))/(2*pi*1e6)

let icp = (iu[1] + id[1])/2
* offset: net charge per cycle over Icp (D11)
let offs = 1e12*abs(q4/4)/icp
let icpu = 1e6*icp
let mlo = 100*abs(iu[0] - id[0])/((iu[0] + id[0])/2)
let mhi = 100*abs(iu[2] - id[2])/((iu[2] + id[2])/2)
let swlo = sw[0]
let swhi = sw[2]
echo "offset_ps = $&offs"
* positive into vctrl, as a dn excess gives
let x = 1e15*q4/4
echo "qnet_fc = $&x"
echo "icp_ua = $&icpu"
echo "match_lo_pct = $&mlo"
echo "match_hi_pct = $&mhi"
echo "swing_lo_pct = $&swlo"
echo "swing_hi_pct = $&swhi"
let x = 1e6*iu[0]
echo "iup_lo_ua = $&x"
let x = 1e6*id[0]
echo "idn_lo_ua = $&x"
let x = 1e6*iu[2]
echo "iup_hi_ua = $&x"
let x = 1e6*id[2]
echo "idn_hi_ua = $&x"
let x = 1e9*ii
echo "idle_na = $&x"
let x = 1e15*cv
echo "cout_ff = $&x"
let x = 1e6*pw
echo "power_uw = $&x"
.endc
.end
