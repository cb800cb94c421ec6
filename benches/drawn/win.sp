win: the drawn comparators' thresholds inside the control window (D4)
.include $ROOT/analog/window.spice
.param vwlo={kwlo*vdd} vwhi={kwhi*vdd}
.param tref=15.625n tedge=1.25n
* vctrl falls through near_lo's threshold, then rises through near_hi's, 1 mV a reference cycle
.param span=90m over=10m tset=100n
.param tramp={span/1m*tref}
.param t1={tset} t2={t1+tramp} t3={t2+tset} t4={t3+tramp}
.csparam tref={tref}
.csparam vddv={vdd}
.csparam vwlov={vwlo}
.csparam vwhiv={vwhi}
.csparam t1={t1}
.csparam t2={t2}
.csparam t3={t3}
.csparam t4={t4}

* the dynamic nodes have no DC path while ref is static
.option rshunt=1e9

Vdd vdd 0 {vdd}
Vlo vwlo 0 {vwlo}
Vhi vwhi 0 {vwhi}
Vc vctrl 0 pwl(0 {vwlo+span-over} {t1} {vwlo+span-over} {t2} {vwlo-over}
+ {t2+1n} {vwhi-span+over} {t3} {vwhi-span+over} {t4} {vwhi+over})

* ref at 64 MHz with its rated 1 ns (10-90 %) edge
Vref ref 0 pulse(0 {vdd} 2n {tedge} {tedge} {tref/2-tedge} {tref})

Xwin vctrl vwlo vwhi ref near_lo near_hi vdd 0 win
Clo near_lo 0 20f
Chi near_hi 0 20f

.control
set num_threads=1
let vh = vddv/2
tran 100p $&t4 0 100p

* each flag follows its comparator at ref's fall: the last change, and the fall that decided it
meas tran tlo when v(near_lo)=vh rise=LAST from=$&t1 to=$&t2
meas tran thi when v(near_hi)=vh rise=LAST from=$&t3 to=$&t4
meas tran tflo when v(ref)=vh fall=LAST to=$&tlo
meas tran tfhi when v(ref)=vh fall=LAST to=$&thi
meas tran vlo find v(vctrl) at=$&tflo
meas tran vhi find v(vctrl) at=$&tfhi

let lo_threshold_mv = 1000*(vlo - vwlov)
let hi_threshold_mv = 1000*(vwhiv - vhi)
echo "lo_threshold_mv = $&lo_threshold_mv"
echo "hi_threshold_mv = $&hi_threshold_mv"
.endc
.end
