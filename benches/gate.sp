gate: d2s's clock gate under clk_en and en toggling at every phase, and at power-up after a stopped ring (D6, V7)
.include $ROOT/analog/window.spice
.param fck=960e6 tck={1/fck} vlo={(kwlo+kwhi)/2*vdd}
.csparam vcm={(vdd+vlo)/2}
* first clk_en edge 40 periods after en, so that d2s has woken from standby
.param tt0={44.3*tck} dtt={6.618*tck} tr=50p
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}

* toggling case: the ring's levels at lock, 200 ohm a side
VSP sp 0 sin({(vdd+vlo)/2} {(vdd-vlo)/2} {fck} 0 0 0)
VSN sn 0 sin({(vdd+vlo)/2} {(vdd-vlo)/2} {fck} 0 0 180)
RSP sp ckp 200
RSN sn ckn 200
* incommensurate step: the toggles fall at phases spread over the period
VCE clk_en 0 pwl(0 0
+ {tt0} 0 {tt0+tr} {vdd}
+ {tt0+1*dtt} {vdd} {tt0+1*dtt+tr} 0
+ {tt0+2*dtt} 0 {tt0+2*dtt+tr} {vdd}
+ {tt0+3*dtt} {vdd} {tt0+3*dtt+tr} 0
+ {tt0+4*dtt} 0 {tt0+4*dtt+tr} {vdd}
+ {tt0+5*dtt} {vdd} {tt0+5*dtt+tr} 0
+ {tt0+6*dtt} 0 {tt0+6*dtt+tr} {vdd}
+ {tt0+7*dtt} {vdd} {tt0+7*dtt+tr} 0
+ {tt0+8*dtt} 0 {tt0+8*dtt+tr} {vdd}
+ {tt0+9*dtt} {vdd} {tt0+9*dtt+tr} 0
+ {tt0+10*dtt} 0 {tt0+10*dtt+tr} {vdd}
+ {tt0+11*dtt} {vdd} {tt0+11*dtt+tr} 0
+ {tt0+12*dtt} 0 {tt0+12*dtt+tr} {vdd}
+ {tt0+13*dtt} {vdd} {tt0+13*dtt+tr} 0
+ {tt0+14*dtt} 0 {tt0+14*dtt+tr} {vdd}
+ {tt0+15*dtt} {vdd} {tt0+15*dtt+tr} 0
+ {tt0+16*dtt} 0 {tt0+16*dtt+tr} {vdd}
+ {tt0+17*dtt} {vdd} {tt0+17*dtt+tr} 0
+ {tt0+18*dtt} 0 {tt0+18*dtt+tr} {vdd}
+ {tt0+19*dtt} {vdd} {tt0+19*dtt+tr} 0
+ {tt0+20*dtt} 0 {tt0+20*dtt+tr} {vdd})
* en falls inside an open burst and inside a closed one, each at another phase
VEN en 0 pwl(0 0 {2*tck} 0 {2*tck+tr} {vdd}
+ {tt0+2.37*dtt} {vdd} {tt0+2.37*dtt+tr} 0
+ {tt0+3.71*dtt} 0 {tt0+3.71*dtt+tr} {vdd}
+ {tt0+11.53*dtt} {vdd} {tt0+11.53*dtt+tr} 0
+ {tt0+12.29*dtt} 0 {tt0+12.29*dtt+tr} {vdd})
XD ckp ckn clk_en en ck ckd vdd 0 d2s
XB0 clk_out0 ck vddb 0 sg13g2_buf_16
XB1 clk_out1 ck vddb 0 sg13g2_buf_16
XB2 clk_out2 ck vddb 0 sg13g2_buf_16
XB3 clk_out3 ck vddb 0 sg13g2_buf_16
CL0 clk_out0 0 0.5p
CL1 clk_out1 0 0.5p
CL2 clk_out2 0 0.5p
CL3 clk_out3 0 0.5p

* power-up case: four power-ups of a second d2s, 500 ns apart, one for each state of the gate's
* flop (q2) and of clkg, forced while the ring is stopped and released 50 ns before en rises
.param tpu=500n ten=300n ton=360n toff=420n tdn=440n
.csparam tpu={tpu}
.csparam ton={ton}
.csparam toff={toff}
VDDP vddp 0 {vdd}
VENP enp 0 pwl(0 0
+ {ten} 0 {ten+tr} {vdd} {tdn} {vdd} {tdn+tr} 0
+ {tpu+ten} 0 {tpu+ten+tr} {vdd} {tpu+tdn} {vdd} {tpu+tdn+tr} 0
+ {2*tpu+ten} 0 {2*tpu+ten+tr} {vdd} {2*tpu+tdn} {vdd} {2*tpu+tdn+tr} 0
+ {3*tpu+ten} 0 {3*tpu+ten+tr} {vdd} {3*tpu+tdn} {vdd} {3*tpu+tdn+tr} 0)
VCEP clk_enp 0 pwl(0 0
+ {ton} 0 {ton+tr} {vdd} {toff} {vdd} {toff+tr} 0
+ {tpu+ton} 0 {tpu+ton+tr} {vdd} {tpu+toff} {vdd} {tpu+toff+tr} 0
+ {2*tpu+ton} 0 {2*tpu+ton+tr} {vdd} {2*tpu+toff} {vdd} {2*tpu+toff+tr} 0
+ {3*tpu+ton} 0 {3*tpu+ton+tr} {vdd} {3*tpu+toff} {vdd} {3*tpu+toff+tr} 0)
* ring: at vdd while stopped; starts 20 ns after en over 5 ns, stops 3 ns after en falls
VRMP rmp 0 pwl(0 0
+ {ten+20n} 0 {ten+25n} 1 {tdn+3n} 1 {tdn+8n} 0
+ {tpu+ten+20n} 0 {tpu+ten+25n} 1 {tpu+tdn+3n} 1 {tpu+tdn+8n} 0
+ {2*tpu+ten+20n} 0 {2*tpu+ten+25n} 1 {2*tpu+tdn+3n} 1 {2*tpu+tdn+8n} 0
+ {3*tpu+ten+20n} 0 {3*tpu+ten+25n} 1 {3*tpu+tdn+3n} 1 {3*tpu+tdn+8n} 0)
BSPP spp 0 v={vdd} - v(rmp)*({(vdd-vlo)/2} - {(vdd-vlo)/2}*sin(2*pi*{fck}*time))
BSNP snp 0 v={vdd} - v(rmp)*({(vdd-vlo)/2} + {(vdd-vlo)/2}*sin(2*pi*{fck}*time))
RSPP spp ckpp 200
RSNP snp ckpn 200
XP ckpp ckpn clk_enp enp ckp_out ckdp vddp 0 d2s
XBP0 pclk_out0 ckp_out vddb 0 sg13g2_buf_16
XBP1 pclk_out1 ckp_out vddb 0 sg13g2_buf_16
XBP2 pclk_out2 ckp_out vddb 0 sg13g2_buf_16
XBP3 pclk_out3 ckp_out vddb 0 sg13g2_buf_16
CLP0 pclk_out0 0 0.5p
CLP1 pclk_out1 0 0.5p
CLP2 pclk_out2 0 0.5p
CLP3 pclk_out3 0 0.5p
* forcing: q2 = 1, 1, 0, 0 (its qb low, low, high, high) and clkg low, high, low, high (wn, the
* input of clkg's driver, high, low)
VFQ fq 0 pwl(0 0 {2*tpu} 0 {2*tpu+tr} {vdd})
VFZ fz 0 pwl(0 {vdd} {tpu} {vdd} {tpu+tr} 0 {2*tpu} 0 {2*tpu+tr} {vdd} {3*tpu} {vdd} {3*tpu+tr} 0)
VFON fon 0 pwl(0 1 {ten-50n} 1 {ten-50n+tr} 0
+ {tpu+100n} 0 {tpu+100n+tr} 1 {tpu+ten-50n} 1 {tpu+ten-50n+tr} 0
+ {2*tpu+100n} 0 {2*tpu+100n+tr} 1 {2*tpu+ten-50n} 1 {2*tpu+ten-50n+tr} 0
+ {3*tpu+100n} 0 {3*tpu+100n+tr} 1 {3*tpu+ten-50n} 1 {3*tpu+ten-50n+tr} 0)
SFQ xp.f2qb fq fon 0 force
SFZ xp.wn fz fon 0 force
.model force sw(vt=0.5 vh=0.1 ron=50 roff=1e12)
* 1 while the gate must stay closed: all but clk_en's rise to 10 ns after its fall
VCLOSED closed 0 pwl(0 1 {ton} 1 {ton+tr} 0 {toff+10n} 0 {toff+10n+tr} 1
+ {tpu+ton} 1 {tpu+ton+tr} 0 {tpu+toff+10n} 0 {tpu+toff+10n+tr} 1
+ {2*tpu+ton} 1 {2*tpu+ton+tr} 0 {2*tpu+toff+10n} 0 {2*tpu+toff+10n+tr} 1
+ {3*tpu+ton} 1 {3*tpu+ton+tr} 0 {3*tpu+toff+10n} 0 {3*tpu+toff+10n+tr} 1)

.control
set num_threads=1
let tck = 1/960e6
let tstp = tck/60
let tsto = 44.3*tck + 21*6.618*tck
tran $&tstp $&tsto
let vh = v(vdd)[0]/2
* toggling case: buffered clock, crossings of vdd/2, linear interpolation
let n1 = length(time)
let tm = time[0,n1-1]
let spc = n1*tck/tsto
echo "steps_per_cycle = $&spc"
let ta = tm[0,n1-2]
let tb = tm[1,n1-1]
let s = v(clk_out0)[0,n1-1] - vh
let sa = s[0,n1-2]
let sb = s[1,n1-1]
let x = (sa*sb lt 0) + (sa eq 0)*(sb ne 0)
let den = (sb - sa)*x + (1 - x)
let tc = tb - sb*(tb - ta)/den
let pulses = 0
let minw = 1
let sumh = 0
let nh = 0
* the pulse ending at each crossing runs from the one before
let k = 1
let tprev = 0
let kk = 0
while k lt n1
  if x[k-1] gt 0
    if kk gt 0
      let wdt = tc[k-1] - tprev
      if wdt lt minw
        let minw = wdt
      end
      let pulses = pulses + 1
      if sa[k-1] gt 0
        let sumh = sumh + wdt
        let nh = nh + 1
      end
    end
    let tprev = tc[k-1]
    let kk = kk + 1
  end
  let k = k + 1
end
let toggle_min_pulse_pct = 100*minw/tck
let duty_pct = 0
if nh gt 0
  let duty_pct = 100*sumh/nh/tck
end
* ck itself: a runt that the buffers swallow still shows here
let s = v(ck)[0,n1-1] - vh
let sa = s[0,n1-2]
let sb = s[1,n1-1]
let x = (sa*sb lt 0) + (sa eq 0)*(sb ne 0)
let den = (sb - sa)*x + (1 - x)
let tc = tb - sb*(tb - ta)/den
let ck_pulses = 0
let ckminw = 1
let k = 1
let tprev = 0
let kk = 0
while k lt n1
  if x[k-1] gt 0
    if kk gt 0
      let wdt = tc[k-1] - tprev
      if wdt lt ckminw
        let ckminw = wdt
      end
      let ck_pulses = ck_pulses + 1
    end
    let tprev = tc[k-1]
    let kk = kk + 1
  end
  let k = k + 1
end
let ck_min_pulse_pct = 100*ckminw/tck
let d2s_mw = -mean(i(vdd))*v(vdd)[0]*1000
let buffers_mw = -mean(i(vddb))*v(vdd)[0]*1000
echo "toggle_min_pulse_pct = $&toggle_min_pulse_pct"
echo "duty_pct = $&duty_pct"
echo "pulses = $&pulses"
echo "high_pulses = $&nh"
echo "ck_min_pulse_pct = $&ck_min_pulse_pct"
echo "ck_pulses = $&ck_pulses"
echo "d2s_mw = $&d2s_mw"
echo "buffers_mw = $&buffers_mw"
* the next run makes a new plot: keep the figure that the row combines
set toggle_min = $&toggle_min_pulse_pct

* power-up case on its own run, the toggling case's clock stopped; 20 steps a cycle at most
alter @vsp[sin] = [ $&vcm 0 960e6 0 0 0 ]
alter @vsn[sin] = [ $&vcm 0 960e6 0 0 180 ]
let tstop = 4*tpu
let tmax = tck/20
tran $&tstp $&tstop 0 $&tmax
let n = length(time)
let vh = v(vdd)[0]/2
* rising edges while the gate must be closed, whole run
let s = v(pclk_out0) - vh
let sa = s[0,n-2]
let sb = s[1,n-1]
let wa = v(closed)
let w = wa[1,n-1]
let rise = (sa lt 0)*(sb ge 0)*(w gt 0.5)
let pu_early_pulses = mean(rise)*length(rise)
* then every pulse of each open burst, from clk_en to 40 ns after it falls; slices are walked
* point by point, and indexing copies the vector, so they are kept short
let pu_pulses = 0
let puminw = 1
let burst = 0
while burst lt 4
  let before = time le burst*tpu + ton
  let na = floor(mean(before)*n + 0.5)
  let before = time le burst*tpu + toff + 40e-9
  let nb = floor(mean(before)*n + 0.5)
  let tm = time[na,nb-1]
  let m = length(tm)
  let ta = tm[0,m-2]
  let tb = tm[1,m-1]
  let s = v(pclk_out0)[na,nb-1] - vh
  let sa = s[0,m-2]
  let sb = s[1,m-1]
  let x = (sa*sb lt 0) + (sa eq 0)*(sb ne 0)
  let den = (sb - sa)*x + (1 - x)
  let tc = tb - sb*(tb - ta)/den
  let k = 1
  let kk = 0
  let tprev = 0
  while k lt m
    if x[k-1] gt 0
      if kk gt 0
        let wdt = tc[k-1] - tprev
        if wdt lt puminw
          let puminw = wdt
        end
        let pu_pulses = pu_pulses + 1
      end
      let tprev = tc[k-1]
      let kk = kk + 1
    end
    let k = k + 1
  end
  let burst = burst + 1
end
let pu_min_pulse_pct = 100*puminw/tck
* about 115 pulses a burst: a case that lost its bursts is not a pass
if pu_pulses lt 300
  let pu_min_pulse_pct = 0
end
let min_pulse_pct = $toggle_min
if pu_min_pulse_pct lt min_pulse_pct
  let min_pulse_pct = pu_min_pulse_pct
end

echo "min_pulse_pct = $&min_pulse_pct"
echo "pu_early_pulses = $&pu_early_pulses"
echo "pu_min_pulse_pct = $&pu_min_pulse_pct"
echo "pu_pulses = $&pu_pulses"
.endc
.end
