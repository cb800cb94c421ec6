cp: up/dn match of the drawn pump at both ends of the control window, driven by the pfd
.include $ROOT/analog/window.spice
.include $ROOT/analog/vco.spice
.option noopiter
.param vwlo={kwlo*vdd} vwhi={kwhi*vdd}
.param tref=15.625n tedge=100p td0=2n dly=4n
.param tr1={td0+tref} tr2={td0+2*tref+dly} tf1={td0+tref+dly} tf2={td0+2*tref}
.csparam vwlo={vwlo}
.csparam vwhi={vwhi}
.csparam tref={tref}
.csparam td0={td0}
.csparam dly={dly}
Vdd vdd 0 {vdd}
Vc vctrl 0 {vwlo}
Vhold hold 0 0

* cycle 1 with fdiv late by dly (up alone), cycle 2 with ref late by dly (dn alone)
Vrs rs 0 PULSE(0 {vdd} {td0} {tedge} {tedge} {tref/2} {2*tref+dly+tref})
Vrs1 rs1 0 PWL(0 0 {tr1} 0 {tr1+tedge} {vdd} {tr1+tref/2} {vdd} {tr1+tref/2+tedge} 0)
Vrs2 rs2 0 PWL(0 0 {tr2} 0 {tr2+tedge} {vdd} {tr2+tref/2} {vdd} {tr2+tref/2+tedge} 0)
Vfs fs 0 PULSE(0 {vdd} {td0} {tedge} {tedge} {tref/2} {2*tref+dly+tref})
Vfs1 fs1 0 PWL(0 0 {tf1} 0 {tf1+tedge} {vdd} {tf1+tref/2} {vdd} {tf1+tref/2+tedge} 0)
Vfs2 fs2 0 PWL(0 0 {tf2} 0 {tf2+tedge} {vdd} {tf2+tref/2} {vdd} {tf2+tref/2+tedge} 0)
Brs r0 0 V = v(rs) + v(rs1) + v(rs2)
Bfs f0 0 V = v(fs) + v(fs1) + v(fs2)

* pad and divider drive
xir1 r1 r0 vdd 0 sg13g2_inv_1
xir2 ref r1 vdd 0 sg13g2_inv_2
xif1 f1 f0 vdd 0 sg13g2_inv_1
xif2 fdiv f1 vdd 0 sg13g2_inv_2

* the vco for its bias generator, its ring held still
xvco vctrl vdd 0 0 0 vdd vdd vbn vbp vdd 0 vco
xpfd ref fdiv hold up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vctrl vbn vbp vdd 0 cp

.control
set num_threads=1
let vl = vector(2)
let vl[0] = vwlo
let vl[1] = vwhi
let match = vector(2)
let tstop = td0 + 2*tref + dly + 0.2e-9
let tu0 = td0 + tref + 1.5e-9
let tu1 = td0 + tref + dly - 0.5e-9
let td0n = td0 + 2*tref + 1.5e-9
let td1n = td0 + 2*tref + dly - 0.5e-9
let k = 0
while k < 2
  alter vc dc = vl[k]
  tran 1p $&tstop 0 40p
  meas tran iua avg i(vc) from=$&tu0 to=$&tu1
  meas tran ida avg i(vc) from=$&td0n to=$&td1n
  let iu = -iua
  let id = ida
  let match[k] = 100*abs(iu - id)/abs((iu + id)/2)
  destroy all
  let k = k + 1
end
let mlo = match[0]
let mhi = match[1]
echo "match_lo_pct = $&mlo"
echo "match_hi_pct = $&mhi"
.endc
.end
