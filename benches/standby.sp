standby: supply power of the macro with en = 0, and the filter's settling after en rises (V8)
.include $ROOT/analog/pll_top.spice
.include $ROOT/analog/window.spice
.param fref=64e6 tref={1/fref}
* en rises on the release copy here; rr_seq holds vctrl at vpre for 384 cycles from en before a
* search's first band, whose count starts 48 cycles later and lasts 32
.param trel=0.2u bias_cycles=64 preset_cycles=384 settle_cycles=48 window_cycles=32
* about the largest d ln f/dV at vpre over the bands (Kvco/f, osc and jitter benches), 1/V
.param dlnf=4
.csparam tref={tref}
.csparam trel={trel}
.csparam bias_cycles={bias_cycles}
.csparam settle_cycles={settle_cycles}
.csparam tcount={trel+(preset_cycles+settle_cycles)*tref}
.csparam window_cycles={window_cycles}
.csparam dlnf={dlnf}

* the dynamic nodes of the divider and the flops have no DC path with their clocks static
.option rshunt=1e9

Vvdd vdd 0 {vdd}

* reference: 100 ps edges behind 100 ohm, then two kit inverters on their own supply
Vddr vddr 0 {vdd}
Vref refs 0 pulse(0 {vdd} {tref/4} 100p 100p {tref/2-100p} {tref})
Rref refs refr 100
xrefa refm refr vddr 0 sg13g2_inv_2
xrefb ref refm vddr 0 sg13g2_inv_2

* the safe state: en = 0, hold = 1, clk_en = 0
Ven en 0 0
Vhold hold 0 {vdd}
Vclken clk_en 0 0
Vb0 band0 0 {vdd}
Vb1 band1 0 {vdd}
Vb2 band2 0 {vdd}
Vp0 p0 0 {vdd}
Vp1 p1 0 {vdd}
Vp2 p2 0 {vdd}
xpll vdd 0 ref en hold band0 band1 band2 p0 p1 p2 clk_en fdiv near_lo near_hi clk_out0 clk_out1 clk_out2 clk_out3 pll_top
Cl0 clk_out0 0 0.5p
Cl1 clk_out1 0 0.5p
Cl2 clk_out2 0 0.5p
Cl3 clk_out3 0 0.5p
XCfdiv fdiv 0 cparasitic C=100f

* release copy: the blocks on vctrl while hold = 1 (the ring and converter do not load it), own supply
Vddc vddc 0 {vdd}
Venc enc 0 pwl(0 0 {trel} 0 {trel+100p} {vdd})
Xpfdc ref fdivc hold upc upbc dnc dnbc vddc 0 pfd
Vfdivc fdivc 0 0
Xcpc upc upbc dnc dnbc vctrlc vbnc vbpc vddc 0 cp
Xlfc vctrlc hold enc vwloc vwhic vddc 0 lf
Xbiasc vctrlc enc vbnc vbpc vddc 0 bias
Xwinc vctrlc vwloc vwhic ref near_loc near_hic vddc 0 win
XCwc vctrlc 0 cparasitic C=30f

.control
set num_threads=1
let tstop = trel + 520*tref
tran 1n $&tstop

* standby power from the first reference edge on
meas tran iavg avg i(vvdd) from=10n to=$&tstop
let power_uw = abs(iavg)*v(vdd)[0]*1e6

* release: vctrl against the ladder's vpre, time-weighted means over each count window
let tm = time
let n = length(tm)
let dv = v(vctrlc) - v(xlfc.vpre)
let dt = tm[1,n-1] - tm[0,n-2]
let dvm = (dv[1,n-1] + dv[0,n-2])/2
let tmid = (tm[1,n-1] + tm[0,n-2])/2
let tw = window_cycles*tref
meas tran dv0 find dv at=$&tcount
let inw = (tmid ge tcount)*(tmid lt tcount + tw)
let release_err_mv = abs(dv0)*1000
let release_count_error = abs(mean(dvm*dt*inw)/mean(dt*inw))*dlnf*window_cycles

* earliest count start, in 8-cycle steps, whose window is moved by 0.5 edge or less (1000: none)
let release_cycles = 1000
let cycles = bias_cycles + settle_cycles
while cycles le 488
  let t1 = trel + cycles*tref
  let inw = (tmid ge t1)*(tmid lt t1 + tw)
  if abs(mean(dvm*dt*inw)/mean(dt*inw))*dlnf*window_cycles le 0.5
    let release_cycles = cycles
    break
  end
  let cycles = cycles + 8
end

echo "power_uw = $&power_uw"
echo "release_err_mv = $&release_err_mv"
echo "release_count_error = $&release_count_error"
echo "release_cycles = $&release_cycles"
.endc
.end
