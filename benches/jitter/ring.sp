jitter ring: the vco and d2s at a fixed control voltage, with optional charge kicks on stage 2
* setup.spice holds the corner, the cells, the window's parameters, the run's parameters and any kick sources
.include setup.spice

Vdd vdd 0 {vdd}
Vc vctrl 0 {vc}
Ven en 0 {vdd}
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}
xvco vctrl en band0 band1 band2 ckp ckn vbn vbp vdd 0 vco

* the converter loads ckp and ckn as in pll_top; its gate stays closed, so ck is static
* on its own supply, so the power column is the vco's alone (ring and bias generator)
Vdc vddc 0 {vdd}
XD ckp ckn 0 en ck ckd vddc 0 d2s

* start unbalanced: a differential ring can rest at its symmetric point
.ic v(ckp)={vdd} v(ckn)={0.25*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran $&tmax_c $&tstop_c 0 $&tmax_c
let power = -i(Vdd)*v(vdd)
wrdata wave.txt v(ckp)-v(ckn) v(xvco.xring.n1p) v(xvco.xring.n1n) v(xvco.xring.t1) v(xvco.xring.n2p) v(xvco.xring.n2n) v(xvco.xring.t2) v(ckp) v(ckn) v(xvco.xring.t3) v(vbn) v(vbp) power
let steps = length(time)
echo "steps = $&steps"
.endc
.end
