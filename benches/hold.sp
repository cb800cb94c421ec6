hold: D3 - with hold = 1 and ref != fdiv, the PFD pumps nothing and the filter holds vctrl at vpre
* pfd, cp, lf and the vco connected as in the loop (pump's vctrl = filter's vctrl = vco's vctrl; vbn, vbp
* from the vco's bias generator, its ring held still). hold = 1 throughout; ref at 64 MHz and fdiv at 56 MHz, each from 100 ps edges behind
* 100 ohm through two kit inverters, 1 us (eight beats of the two); vctrl starts at the declared vpre (.ic).
* Figures (one "name = number" a line):
*   drift_mv     largest |vctrl - vpre| after the first 0.2 us, vpre the ladder's tap (D3, row hold_drift <= 5 mV)
*   vpre_v, vwlo_v, vwhi_v   the ladder's taps, measured (mean over 0.2..1 us)
*   vpre_err_mv  ladder's vpre minus the declaration (kwlo+kwhi)/2*vdd
*   upmax_v, dnmax_v   highest up and dn after 0.2 us (0 when the held PFD pumps nothing)
.include $ROOT/analog/window.spice
.param vpre_decl={(kwlo+kwhi)/2*vdd}
.csparam vpre_decl={vpre_decl}
Vdd vdd 0 {vdd}
Vhold hold 0 {vdd}
Vddi vddi 0 {vdd}
Vref  refs  0 PULSE(0 {vdd} 1n   100p 100p {0.5/64e6-100p} {1/64e6})
Rref refs refr 100
xrefa refm refr vddi 0 sg13g2_inv_2
xrefb ref refm vddi 0 sg13g2_inv_2
Vfdiv fdivs 0 PULSE(0 {vdd} 3.3n 100p 100p {0.5/56e6-100p} {1/56e6})
Rfdiv fdivs fdivr 100
xfdiva fdivm fdivr vddi 0 sg13g2_inv_2
xfdivb fdiv fdivm vddi 0 sg13g2_inv_2
Xpfd ref fdiv hold up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb vctrl vbn vbp vdd 0 cp
Xlf vctrl hold vdd vwlo vwhi vdd 0 lf
Xvco vctrl vdd 0 0 0 vdd vdd vbn vbp vdd 0 vco
.ic v(vctrl)={vpre_decl} v(xlf.vc1)={vpre_decl}
.control
set num_threads=1
tran 50p 1u
let dv = abs(v(vctrl) - v(xlf.vpre))
meas tran dmax max dv from=0.2u to=1u
meas tran vpre_v avg v(xlf.vpre) from=0.2u to=1u
meas tran vwlo_v avg v(vwlo) from=0.2u to=1u
meas tran vwhi_v avg v(vwhi) from=0.2u to=1u
meas tran upmax_v max v(up) from=0.2u to=1u
meas tran dnmax_v max v(dn) from=0.2u to=1u
let drift_mv = dmax*1000
let vpre_err_mv = (vpre_v - vpre_decl)*1000
echo "drift_mv = $&drift_mv"
echo "vpre_v = $&vpre_v"
echo "vwlo_v = $&vwlo_v"
echo "vwhi_v = $&vwhi_v"
echo "vpre_err_mv = $&vpre_err_mv"
echo "upmax_v = $&upmax_v"
echo "dnmax_v = $&dnmax_v"
.endc
.end
