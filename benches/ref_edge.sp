rollingrate ref edge: delays from the ref and fdiv pins to the PFD's inputs for slow and fast ref transitions
* benches/ref_edge.py puts the corner and the kit cells ahead of this deck and runs it once for each ref
* transition. The loop is held at vpre (hold = 1) with N = 15, so the divider runs near 64 MHz.

.include $ROOT/analog/pll_top.spice
.include $ROOT/analog/window.spice
.option rshunt=1e9

.param fref=64e6 tref={1/fref}
* band 3 (N = 15's band at tt); the delays do not depend on it
.param band0_c=1 band1_c=1 band2_c=0
.include $ROOT/benches/loop/macro.sp
Vref refs 0 pulse(0 {vdd} {tref/4} 100p 100p {tref/2-100p} {tref})
Vp0 p0 0 {vdd}
Vp1 p1 0 {vdd}
Vp2 p2 0 {vdd}
Vhold hold 0 {vdd}
.ic v(xpll.ckp)={vdd} v(xpll.ckn)={0.5*vdd}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(refs) v(ref) v(xpll.refb) v(xpll.fdivo) v(xpll.fdivp) v(fdiv)
tran 20p 40n 0 5p
wrdata edges.dat v(ref) v(xpll.refb) v(xpll.fdivo) v(xpll.fdivp) v(fdiv)
rusage totiter
.endc
.end
