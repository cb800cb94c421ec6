osc: the vco (ring and replica bias), every band's frequency at both ends of the control window
.include $ROOT/analog/window.spice
* plain Newton fails on every operating point of this deck and gmin stepping finds it: skip the
* plain attempt (the same operating points within the tolerances, 6 % less run time)
.option noopiter
* with d2s's standby footers no stepping finds the operating point at ss, 1.14 V, -40 C without a
* shunt, and with 1e9 or 1e10 one transient at tt, 1.14 V, 27 C stalls (doc/notes/osc-d2s-footer-op.md)
.option rshunt=3e8
VDDR vddr 0 {vdd}
* vctrl ideal, the bias following it
VC vctrl 0 {kwlo*vdd}
VEN en 0 {vdd}
VB0 band0 0 0
VB1 band1 0 0
VB2 band2 0 0
* the window's ends as voltages, read once by the control section (the runs alter VC and VB*,
* which needs no reset: a reset would re-read the kit's cell library for every run)
VWL nwl 0 {kwlo*vdd}
RWL nwl 0 1meg
VWH nwh 0 {kwhi*vdd}
RWH nwh 0 1meg
* the ring and its bias generator share one supply in the drawn vco, so i_mA is both
XV vctrl en band0 band1 band2 ckp ckn vbn vbp vddr 0 vco
* converter load, gate closed, on its own supply so i_mA is the vco's alone
VDDD vddd 0 {vdd}
XD ckp ckn 0 en ck ckd vddd 0 d2s
* the start lies inside the supply: from ckp = 1.2 V at 1.14 V a transient stalled on the extraction
* (doc/notes/osc-extraction-start.md)
.ic v(ckp)={vdd} v(ckn)=0.3

.control
set num_threads=1
* guesses (MHz): 1.03 x the tt 1.2 V figures at vwlo, vpre and vwhi, index 3*band + 0, 1, 2
compose ftt values 648 399 193 1000 628 309 1325 845 419 1627 1050 525 1915 1244 629 2187 1430 729 2448 1607 826 2699 1779 919
* results: index 7*band + point, point 0 = vwlo, 3 = vpre, 6 = vwhi
let nr = 56
let fres = vector(nr)*0
let eres = vector(nr)*0
let vres = vector(nr)*0
let ires = vector(nr)*0
let amph = vector(nr)*0
let ampl = vector(nr)*0
let spc = vector(nr)*0 + 1000
let corr = 1
let dead = 0
let nsteps = 0
let vnom = 0
let vwl = 0
let vwh = 0
let vd0 = 0
op
let vnom = abs(v(vddr) - 1.2) lt 1e-6
let vwl = v(nwl)
let vwh = v(nwh)
let vd0 = v(vddr)
setplot const
* the ends and vpre in their usual order, then the points between them
foreach i 6 13 20 27 34 41 48 55 52 45 38 31 24 17 10 3 0 7 14 21 28 35 42 49 1 2 4 5 8 9 11 12 15 16 18 19 22 23 25 26 29 30 32 33 36 37 39 40 43 44 46 47 50 51 53 54
  let bb = floor($i/7)
  let e = $i - 7*bb
  let a0 = bb - 2*floor(bb/2)
  let a1 = floor(bb/2) - 2*floor(bb/4)
  let a2 = floor(bb/4)
  let vcv = vwl + (vwh - vwl)*(e/6)
  let a0 = a0*vd0
  let a1 = a1*vd0
  let a2 = a2*vd0
  alter VB0 dc = $&a0
  alter VB1 dc = $&a1
  alter VB2 dc = $&a2
  alter VC dc = $&vcv
  let side = floor(e/3)
  let t3 = e/3 - side
  let ilo = 7*bb + 3*side
  let ihi = ilo + 3
  let jlo = 3*bb + side
  let fg = ftt[jlo]*corr*1e6
  if t3 gt 0
    if fres[ilo]*fres[ihi] gt 0
      let fg = exp((1 - t3)*ln(fres[ilo]) + t3*ln(fres[ihi]))*1e6
    else
      let fg = (ftt[jlo]*(1 - t3) + ftt[jlo + 1]*t3)*corr*1e6
    end
  end
  * between the ends only at 1.2 V, for the tuning curves
  let tries = 0
  let again = 1
  if e ne 0
    if e ne 6
      if vnom eq 0
        let again = 0
      end
    end
  end
  let fm = 0
  * rising crossings of ckp - ckn after 1.5 guessed cycles, 55 steps a guessed cycle
  while again gt 0
    let tstp = 1/(55*fg)
    let tsto = 4.5/fg
    let tset = 1.5/fg
    tran $&tstp $&tsto
    let nsteps = nsteps + length(time)
    let tm = time
    let s = v(ckp) - v(ckn)
    let n = length(s)
    let sa = s[0,n-2]
    let sb = s[1,n-1]
    let ta = tm[0,n-2]
    let tb = tm[1,n-1]
    let up = (sa lt 0)*(sb ge 0)*(tb gt tset)
    let den = (sb - sa)*up + (1 - up)
    let tc = tb - sb*(tb - ta)/den
    let nc = mean(up)*(n - 1)
    let tl = vecmax(tc*up)
    let tf = vecmin(tc*up + (1 - up)*1)
    let fm = 0
    if nc gt 2.5
      let fm = (nc - 1)/(tl - tf)
    end
    * again at the measured frequency when 10 % faster (under 50 steps a cycle) or 40 % slower
    let tries = tries + 1
    let again = 0
    if tries lt 4
      if fm eq 0
        let fg = fg/3
        let again = 1
      end
      if fm gt 0
        if fm/fg gt 1.1
          let fg = fm
          let again = 1
        end
        if fm/fg lt 0.6
          let fg = fm
          let again = 1
        end
      end
    end
  end
  if tries eq 0
    continue
  end
  let w = tm gt tset
  let nw = mean(w)*n
  let vcn = mean(v(vctrl))
  let vdn = mean(v(vddr))
  let vrep = mean(v(xv.xbias.rep)*w)*n/nw
  let fres[$i] = fm/1e6
  let vres[$i] = vcn
  * replica swing error, % of vdd - vctrl
  let eres[$i] = 100*(vrep - vcn)/(vdn - vcn)
  let ires[$i] = -mean(i(vddr)*w)*n/nw
  let amph[$i] = vecmax(v(ckp)*w)
  let ampl[$i] = vecmin(v(ckp)*w + (1 - w)*10)
  if fm gt 0
    let spc[$i] = nw/((tsto - tset)*fm)
    if t3 eq 0
      let corr = fm/(ftt[jlo]*1e6)
    end
  else
    let dead = dead + 1
    let spc[$i] = 1000
  end
end

* per-band table (log and file tuning.txt in the run folder)
let fmin = 1e9
let fmax = 0
let ovmin = 1e9
let spanmin = 1e9
let errmax = 0
let spcmin = vecmin(spc)
echo "# band vwlo_V f_vwlo_MHz vpre_V f_vpre_MHz vwhi_V f_vwhi_MHz span err_vwlo_pct err_vwhi_pct i_vwlo_mA i_vpre_mA i_vwhi_mA ckp_hi_V ckp_lo_V" > tuning.txt
echo "osc table: band vwlo_V f_vwlo_MHz vpre_V f_vpre_MHz vwhi_V f_vwhi_MHz span err_vwlo_pct err_vwhi_pct i_vwlo_mA i_vpre_mA i_vwhi_mA ckp_hi_V ckp_lo_V"
foreach b 0 1 2 3 4 5 6 7
  let il = 7*$b
  let im = 7*$b + 3
  let ih = 7*$b + 6
  let flo = fres[il]
  let fpr = fres[im]
  let fhi = fres[ih]
  let span = 0
  if fhi gt 0
    let span = flo/fhi
  end
  let vl = vres[il]
  let vm = vres[im]
  let vh = vres[ih]
  let el = eres[il]
  let eh = eres[ih]
  let ah = amph[im]
  let al = ampl[im]
  let il_ma = ires[il]*1000
  let im_ma = ires[im]*1000
  let ih_ma = ires[ih]*1000
  echo "osc table: $b $&vl $&flo $&vm $&fpr $&vh $&fhi $&span $&el $&eh $&il_ma $&im_ma $&ih_ma $&ah $&al"
  echo "$b $&vl $&flo $&vm $&fpr $&vh $&fhi $&span $&el $&eh $&il_ma $&im_ma $&ih_ma $&ah $&al" >> tuning.txt
  if fhi lt fmin
    let fmin = fhi
  end
  if flo gt fmax
    let fmax = flo
  end
  if span lt spanmin
    let spanmin = span
  end
  if abs(el) gt errmax
    let errmax = abs(el)
  end
  if abs(eh) gt errmax
    let errmax = abs(eh)
  end
  if $b lt 7
    let fnext = fres[ih + 7]
    let ov = -100
    if fnext gt 0
      let ov = 100*(flo - fnext)/fnext
    end
    if ov lt ovmin
      let ovmin = ov
    end
  end
end
if dead gt 0
  let ovmin = -100
end

* tuning curves at 1.2 V (file tuning_curve.txt in the run folder)
if vnom gt 0
  echo "# band point vctrl_V f_MHz i_mA" > tuning_curve.txt
  foreach b 0 1 2 3 4 5 6 7
    foreach k 0 1 2 3 4 5 6
      let ip = 7*$b + $k
      let vp = vres[ip]
      let fp = fres[ip]
      let ip_ma = ires[ip]*1000
      echo "$b $k $&vp $&fp $&ip_ma" >> tuning_curve.txt
    end
  end
end
echo "fmin_mhz = $&fmin"
echo "fmax_mhz = $&fmax"
echo "overlap_min_pct = $&ovmin"
echo "span_min = $&spanmin"
echo "swing_err_max_pct = $&errmax"
echo "dead_runs = $&dead"
echo "steps_per_cycle_min = $&spcmin"
echo "steps_total = $&nsteps"
.endc
.end
