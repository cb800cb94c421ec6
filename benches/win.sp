win: thresholds, hysteresis, kick and supply power of the window comparators near_lo and near_hi (D4)
.include $ROOT/analog/window.spice
.param vwlo={kwlo*vdd} vwhi={kwhi*vdd}
.param tref=15.625n td0=2n step=1m
.param span=120m tfast=100n tset=100n
.param tramp={span/step*tref}
* vctrl steps 1 mV a reference cycle across each threshold, up over both, then down
* sweep corners: start, lo up, jump, hi up, hi down, jump, lo down
.param t1={tset} t2={t1+tramp} t3={t2+tfast} t4={t3+tramp} t5={t4+tramp} t6={t5+tfast} t7={t6+tramp}
.csparam tref={tref}
.csparam vddv={vdd}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}
.csparam t5={t5}
.csparam t6={t6}
.csparam t7={t7}

* the registers' dynamic nodes have no DC path while ref is static: the operating point needs a shunt
.option rshunt=1e9

Vdd vdd 0 {vdd}
Vddw vddw 0 {vdd}
Vddr vddr 0 {vdd}
Vhold hold 0 0
Vc vctrl 0 pwl(0 {vwlo-20m} {t1} {vwlo-20m} {t2} {vwlo+span-20m} {t3} {vwhi-span+20m} {t4} {vwhi+20m}
+ {t5} {vwhi-span+20m} {t6} {vwlo+span-20m} {t7} {vwlo-20m})

* reference: edges, source impedance, kit inverters on their own supply
Vrs rs 0 pulse(0 {vdd} {td0} 100p 100p {tref/2-100p} {tref})
Rr rs r0 200
xir1 r1 r0 vddr 0 sg13g2_inv_1
xir2 ref r1 vddr 0 sg13g2_inv_2

* taps from the filter's own ladder
Xlf vctrl hold vdd vwlo vwhi vdd 0 lf
* vctrl reaches win through a 0 V source that reads the comparators' own input current
Vsense vctrl vctrlw 0
Xwin vctrlw vwlo vwhi ref near_lo near_hi vddw 0 win

* routes to the logic and its first flops, as rr_seq's synchroniser takes them on ref's rise
XClo near_lo 0 cparasitic C=20f
XChi near_hi 0 cparasitic C=20f
xflo qlo qlob ref near_lo vddr vddr 0 sg13g2_dfrbp_1
xfhi qhi qhib ref near_hi vddr vddr 0 sg13g2_dfrbp_1

.control
set num_threads=1
let vh = vddv/2
let half = tref/2
tran 100p $&t7 0 100p

meas tran vwlo_v avg v(vwlo) from=$&t1 to=$&t7
meas tran vwhi_v avg v(vwhi) from=$&t1 to=$&t7
meas tran iw avg i(Vddw) from=$&t1 to=$&t7

* near_lo: clears on the way up (t1..t2), sets on the way down (t6..t7)
meas tran tlo_clr when v(qlo)=vh fall=LAST from=$&t1 to=$&t2
meas tran tlo_clr1 when v(qlo)=vh fall=1 from=$&t1 to=$&t2
meas tran tlo_set when v(qlo)=vh rise=LAST from=$&t6 to=$&t7
meas tran tlo_set1 when v(qlo)=vh rise=1 from=$&t6 to=$&t7
* near_hi: sets on the way up (t3..t4), clears on the way down (t4..t5)
meas tran thi_set when v(qhi)=vh rise=LAST from=$&t3 to=$&t4
meas tran thi_set1 when v(qhi)=vh rise=1 from=$&t3 to=$&t4
meas tran thi_clr when v(qhi)=vh fall=LAST from=$&t4 to=$&t5
meas tran thi_clr1 when v(qhi)=vh fall=1 from=$&t4 to=$&t5

* threshold: vctrl at the deciding reference fall, half a period before the flop's last change
let tx = tlo_clr - half
meas tran vlo_clr find v(vctrl) at=$&tx
let tx = tlo_clr1 - half
meas tran vlo_clr1 find v(vctrl) at=$&tx
let tx = tlo_set - half
meas tran vlo_set find v(vctrl) at=$&tx
let tx = tlo_set1 - half
meas tran vlo_set1 find v(vctrl) at=$&tx
let tx = thi_set - half
meas tran vhi_set find v(vctrl) at=$&tx
let tx = thi_set1 - half
meas tran vhi_set1 find v(vctrl) at=$&tx
let tx = thi_clr - half
meas tran vhi_clr find v(vctrl) at=$&tx
let tx = thi_clr1 - half
meas tran vhi_clr1 find v(vctrl) at=$&tx

* valid time: the flag's own change after the deciding fall of ref, worst of four
let tw = tlo_clr - 1n
meas tran rf1 when v(ref)=vh fall=LAST to=$&tw
meas tran fl1 when v(near_lo)=vh fall=LAST to=$&tw
let tw = tlo_set - 1n
meas tran rf2 when v(ref)=vh fall=LAST to=$&tw
meas tran fl2 when v(near_lo)=vh rise=LAST to=$&tw
let tw = thi_set - 1n
meas tran rf3 when v(ref)=vh fall=LAST to=$&tw
meas tran fl3 when v(near_hi)=vh rise=LAST to=$&tw
let tw = thi_clr - 1n
meas tran rf4 when v(ref)=vh fall=LAST to=$&tw
meas tran fl4 when v(near_hi)=vh fall=LAST to=$&tw
let dl = vector(4)
let dl[0] = fl1 - rf1
let dl[1] = fl2 - rf2
let dl[2] = fl3 - rf3
let dl[3] = fl4 - rf4
let valid_ns = 1e9*vecmax(dl)

* kick: charge drawn from vctrl around a fall and the next rise of ref, far from both thresholds
let tk = t1 + 0.2u
meas tran tkf when v(ref)=vh fall=1 from=$&tk
meas tran tkr when v(ref)=vh rise=1 from=$&tkf
let ta = tkf - 0.2n
let tb = tkf + 4n
meas tran qkf integ i(Vsense) from=$&ta to=$&tb
let ta = tkr - 0.2n
let tb = tkr + 4n
meas tran qkr integ i(Vsense) from=$&ta to=$&tb
let kq = vector(2)
let kq[0] = abs(qkf)
let kq[1] = abs(qkr)
let kick_fc = 1e15*vecmax(kq)

* thresholds from each window end, hysteresis towards the middle, band of changes in one sweep
let lo_threshold_mv = 1000*(vlo_set - vwlo_v)
let hi_threshold_mv = 1000*(vwhi_v - vhi_set)
let lo_hyst_mv = 1000*(vlo_clr - vlo_set)
let hi_hyst_mv = 1000*(vhi_set - vhi_clr)
let lo_band_mv = 1000*abs(vlo_set1 - vlo_set)
let hi_band_mv = 1000*abs(vhi_set - vhi_set1)
let power_uw = -1e6*iw*vddv
echo "lo_threshold_mv = $&lo_threshold_mv"
echo "hi_threshold_mv = $&hi_threshold_mv"
echo "lo_hyst_mv = $&lo_hyst_mv"
echo "hi_hyst_mv = $&hi_hyst_mv"
echo "lo_band_mv = $&lo_band_mv"
echo "hi_band_mv = $&hi_band_mv"
echo "valid_ns = $&valid_ns"
echo "power_uw = $&power_uw"
echo "kick_fc = $&kick_fc"
echo "vwlo_v = $&vwlo_v"
echo "vwhi_v = $&vwhi_v"
.endc
.end
