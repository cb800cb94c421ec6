lf: the filter's zero from its admittance at vctrl, and vctrl's settling to vpre under hold
.include $ROOT/analog/window.spice
.options reltol=1e-4

VDD vdd 0 {vdd}
VEN en 0 {vdd}

* zero: vctrl driven at the middle of the window, hold low
VAC vz 0 dc {(kwlo + kwhi)/2*vdd} ac 1
XZ vz 0 en zlo zhi vdd 0 lf

* hold: vctrl forced to a window end until hold rises at 10 ns, from vwlo (XL) and from vwhi (XH)
VHOLD hold 0 pwl(0 0 10n 0 10.1n {vdd})
VREL rel 0 pwl(0 1 10n 1 10.1n 0)
XL vl hold en llo lhi vdd 0 lf
EL sl 0 llo 0 1
SL vl sl rel 0 force
XH vh hold en hlo hhi vdd 0 lf
EH sh 0 hhi 0 1
SH vh sh rel 0 force
.model force sw vt=0.5 vh=0 ron=1 roff=1e15

.control
set num_threads=1
let fz_ref = 0
let g = vector(2)
op
let fz_ref = v(nref)
* the admittance's real part at two frequencies gives tau = R C1 whatever C2 and the wiring add:
* G = w^2 tau C1/(1 + (w tau)^2)
ac lin 1 150k 150k
let g[0] = real(-i(vac))
ac lin 1 1.5Meg 1.5Meg
let g[1] = real(-i(vac))
setplot const
let w1 = 2*pi*150e3
let w2 = 2*pi*1.5e6
let ratio = g[0]*w2*w2/(g[1]*w1*w1)
let tau = sqrt((ratio - 1)/(w2*w2 - ratio*w1*w1))
let zero_khz = 1/(2*pi*tau)/1e3
let c1_pf = g[0]*(1 + w1*w1*tau*tau)/(w1*w1*tau)*1e12
let r_kohm = tau/c1_pf*1e9
let zero_error_pct = abs(zero_khz/fz_ref - 1)*100
echo "zero_khz = $&zero_khz"
echo "c1_pf = $&c1_pf"
echo "r_kohm = $&r_kohm"
echo "zero_error_pct = $&zero_error_pct"

tran 5n 6.01u 0 10n
meas tran dl find v(vl) at=6.01u
meas tran dh find v(vh) at=6.01u
meas tran pl find v(xl.vpre) at=6.01u
meas tran ph find v(xh.vpre) at=6.01u
let low_start_mv = 1000*abs(dl - pl)
let high_start_mv = 1000*abs(dh - ph)
let hold_mv = (low_start_mv + high_start_mv + abs(low_start_mv - high_start_mv))/2
echo "hold_low_mv = $&low_start_mv"
echo "hold_high_mv = $&high_start_mv"
echo "hold_mv = $&hold_mv"
.endc

VREF nref 0 {fz_schematic_khz}
RREF nref 0 1meg
.end
