gate: d2s's clock gate under clk_en and en toggling at every phase, four buf_16 loaded (D6)
* d2s alone, driven through 200 ohm by a differential sine at 960 MHz with the ring's levels at lock:
* from vdd down to vctrl, taken at mid-window (vpre = (kwlo+kwhi)/2*vdd).
* clk_en toggles 20 times, every 6.618 clock periods (an incommensurate step, so the toggles fall
* at phases spread over the period); en starts low, then falls and rises twice, at other phases. ck drives four
* sg13g2_buf_16, each loaded with 0.5 pF, as in pll_top.
* Every high and low pulse of the buffered clock (clk_out0, crossings of vdd/2, linear
* interpolation, >= 50 steps a cycle) is measured after the first crossing:
*   min_pulse_pct  shortest pulse as a % of the 960 MHz period (a runt shows as a small number)
*   duty_pct       mean high pulse as a % of the period (all high pulses lie in open bursts)
*   pulses         pulses measured (high and low); an empty run shows as 0
* d2s_mw and buffers_mw: mean supply power over the run (gated, so below the free-running figure).
* The same is printed for ck itself (ck_min_pulse_pct, ck_pulses): a runt that the buffers
* swallow still shows there.
.include $ROOT/analog/window.spice
.param fck=960e6 tck={1/fck} vlo={(kwlo+kwhi)/2*vdd}
.param tt0={4.3*tck} dtt={6.618*tck} tr=50p
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
* 200 ohm source impedance on each side
VSP sp 0 sin({(vdd+vlo)/2} {(vdd-vlo)/2} {fck} 0 0 0)
VSN sn 0 sin({(vdd+vlo)/2} {(vdd-vlo)/2} {fck} 0 0 180)
RSP sp ckp 200
RSN sn ckn 200
* clk_en: rises at tt0, then toggles every dtt (20 edges)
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
* en: starts low for two periods (the safe state clears the retiming flip-flops), then falls
* inside an open burst and inside a closed one, each time at another phase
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

.control
set num_threads=1
let tck = 1/960e6
let tstp = tck/60
let tsto = 4.3*tck + 21*6.618*tck
tran $&tstp $&tsto
let tm = time
let n = length(tm)
let vh = v(vdd)[0]/2
let spc = n*tck/tsto
echo "steps_per_cycle = $&spc"
let ta = tm[0,n-2]
let tb = tm[1,n-1]
* --- the buffered clock ---
let s = v(clk_out0) - vh
let sa = s[0,n-2]
let sb = s[1,n-1]
let x = (sa*sb lt 0) + (sa eq 0)*(sb ne 0)
let den = (sb - sa)*x + (1 - x)
let tc = tb - sb*(tb - ta)/den
let nc = mean(x)*(n - 1)
let pulses = 0
let minw = 1
let sumh = 0
let nh = 0
if nc gt 1.5
  * walk the crossings in order: the pulse ending at each one runs from the one before
  let k = 1
  let tprev = 0
  let kk = 0
  while k lt n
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
end
let min_pulse_pct = 100*minw/tck
let duty_pct = 0
if nh gt 0
  let duty_pct = 100*sumh/nh/tck
end
* --- ck itself ---
let s = v(ck) - vh
let sa = s[0,n-2]
let sb = s[1,n-1]
let x = (sa*sb lt 0) + (sa eq 0)*(sb ne 0)
let den = (sb - sa)*x + (1 - x)
let tc = tb - sb*(tb - ta)/den
let ck_pulses = 0
let ckminw = 1
let k = 1
let tprev = 0
let kk = 0
while k lt n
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
echo "min_pulse_pct = $&min_pulse_pct"
echo "duty_pct = $&duty_pct"
echo "pulses = $&pulses"
echo "high_pulses = $&nh"
echo "ck_min_pulse_pct = $&ck_min_pulse_pct"
echo "ck_pulses = $&ck_pulses"
echo "d2s_mw = $&d2s_mw"
echo "buffers_mw = $&buffers_mw"
.endc
.end
