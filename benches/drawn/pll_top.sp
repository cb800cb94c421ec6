pll_top standby: supply power of the extracted macro with en = 0, hold = 1 and ref running
.param fref=64e6 tref={1/fref}
.csparam tref={tref}

* The dynamic nodes of the divider and the flops have no DC path with their clocks static. The shunt is
* 1e10 rather than the schematic bench's 1e9, since the flat extraction has over a thousand nodes near
* vdd: at 1e9 the shunts of the macro without d2s and the divider drew 1.7 uA. At 1e11 the operating
* point fails.
.option rshunt=1e10

Vvdd vdd 0 {vdd}

* reference at its rated transition, 1 ns from 10 to 90 %
.param ref_edge=1n
.param ref_slew={1p*vdd/(1.25*ref_edge)}
Vref refs 0 pulse(0 {vdd} {tref/4} 100p 100p {tref/2-100p} {tref})
Bref_slew 0 refr I = {ref_slew}*tanh((v(refs) - v(refr))/20m)
Cref_slew refr 0 1p
Eref ref 0 refr 0 1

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

* Six reference cycles, averaged over the last four, since the extracted macro is large. On the
* schematic at tt these four read 4.87 uW against 4.86 uW over the 32 cycles of benches/standby.sp.
.control
set num_threads=1
let tstop = 6*tref
tran 0.5n $&tstop
let tstart = 2*tref
meas tran iavg avg i(vvdd) from=$&tstart to=$&tstop
let power_uw = abs(iavg)*v(vdd)[0]*1e6
echo "power_uw = $&power_uw"
.endc
.end
