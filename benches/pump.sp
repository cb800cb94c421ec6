pump: charge per reference cycle, current and up/dn match of cp, biased by bias
* The pump (analog/cp.spice) takes vbn/vbp from the bias generator (analog/bias.spice), which follows vctrl.
* vctrl is an ideal source: its current is the pump's output current.
* Figures (one "name = number" a line):
*   offset_ps     |net charge per reference cycle| / Icp with equal 200 ps up and dn pulses at 64 MHz, at vpre,
*                 averaged over cycles 3..6 (q4cyc, printed by the measure, is their total in C):
*                 the static phase offset the loop would settle at (D11)
*   qnet_fc       that net charge per cycle, signed (positive: into vctrl, as a dn excess would give)
*   icp_ua        Icp at vpre: the mean of Iup and Idn, each with its pulse held on
*   match_lo_pct, match_hi_pct   100*|Iup - Idn|/mean at vwlo and vwhi (D1, <= 10)
*   swing_lo_pct, swing_hi_pct   |replica output - vctrl| as a % of the swing vdd - vctrl, at vwlo and vwhi (D1, <= 5)
*   and for the datasheet and the model: iup/idn at the three points, idle (leakage) current, output capacitance,
*   supply power of the pump alone.
.include $ROOT/analog/window.spice
.param vwlo={kwlo*vdd} vwhi={kwhi*vdd} vpre={(kwlo+kwhi)/2*vdd}
.param tref=15.625n tw=200p tedge=30p td0=1n
.csparam vwlo={vwlo}
.csparam vwhi={vwhi}
.csparam vpre={vpre}
.csparam vddv={vdd}
Vdd vdd 0 {vdd}
Vddcp vddcp 0 {vdd}
Vc vctrl 0 DC {vpre} AC 1
Xbias vctrl vdd vbn vbp vdd 0 bias
Xcp up upb dn dnb vctrl vbn vbp vddcp 0 cp
* up/dn and their complements (CMOS levels, 30 ps edges crossing at mid-supply), 200 ps wide, every 15.625 ns
Vup  up  0 DC 0     PULSE(0 {vdd} {td0} {tedge} {tedge} {tw-tedge} {tref})
Vupb upb 0 DC {vdd} PULSE({vdd} 0 {td0} {tedge} {tedge} {tw-tedge} {tref})
Vdn  dn  0 DC 0     PULSE(0 {vdd} {td0} {tedge} {tedge} {tw-tedge} {tref})
Vdnb dnb 0 DC {vdd} PULSE({vdd} 0 {td0} {tedge} {tedge} {tw-tedge} {tref})
.control
set num_threads=1
let vl = vector(3)
let vl[0] = vwlo
let vl[1] = vpre
let vl[2] = vwhi
let iu = vector(3)
let id = vector(3)
let ii = vector(3)
let sw = vector(3)
let pw = vector(3)
let cv = vector(2)
let k = 0
while k < 3
  alter vc dc = vl[k]
  * idle: both pulses off
  alter vup dc = 0
  alter vupb dc = vddv
  alter vdn dc = 0
  alter vdnb dc = vddv
  op
  let ii[k] = abs(i(vc))
  let pw[k] = -i(vddcp)*vddv
  let sw[k] = 100*abs(v(xbias.rep) - vl[k])/(vddv - vl[k])
  * up held on: the pump sinks Iup from vctrl
  alter vup dc = vddv
  alter vupb dc = 0
  op
  let iu[k] = -i(vc)
  * dn held on: the pump sources Idn into vctrl
  alter vup dc = 0
  alter vupb dc = vddv
  alter vdn dc = vddv
  alter vdnb dc = 0
  op
  let id[k] = i(vc)
  let k = k + 1
end
alter vc dc = vpre
alter vdn dc = 0
alter vdnb dc = vddv
* output capacitance at vpre, pulses off
ac lin 1 1e6 1e6
let cv[0] = abs(imag(i(vc)))/(2*pi*1e6)
* six reference cycles; 1 ps steps on the edges, at most 20 ps elsewhere
tran 1p 94.75n 0 20p
meas tran q4cyc integ i(vc) from=31.25n to=93.75n
let icp = (iu[1] + id[1])/2
let offs = 1e12*abs(q4cyc/4)/icp
let icpu = 1e6*icp
let mlo = 100*abs(iu[0] - id[0])/((iu[0] + id[0])/2)
let mhi = 100*abs(iu[2] - id[2])/((iu[2] + id[2])/2)
let swlo = sw[0]
let swhi = sw[2]
echo "offset_ps = $&offs"
let x = 1e15*q4cyc/4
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
let x = 1e9*ii[1]
echo "idle_na = $&x"
let x = 1e15*cv[0]
echo "cout_ff = $&x"
let x = 1e6*pw[1]
echo "power_uw = $&x"
.endc
.end
