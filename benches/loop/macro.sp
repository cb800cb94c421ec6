* the macro as the loop decks drive it: its supply, the reference behind the source refs, the band code
* from .param band0_c..band2_c, and fdiv and the four clock outputs at their rated loads. The deck that
* includes it sets refs, p0..p2 and hold.

Vvdd vdd 0 {vdd}

* reference at its rated transition: the source's 100 ps edges become linear ramps of 1.25 ns, which is
* 1 ns from 10 to 90 % on both edges. The slew current scales with vdd, so this holds at every corner.
.param ref_edge=1n
.param ref_slew={1p*vdd/(1.25*ref_edge)}
Bref_slew 0 refr I = {ref_slew}*tanh((v(refs) - v(refr))/20m)
Cref_slew refr 0 1p
Eref ref 0 refr 0 1

* supply of the benches' own logic, kept out of the macro's power
Vddr vddr 0 {vdd}

Ven en 0 {vdd}
Vclken clk_en 0 {vdd}
Vb0 band0 0 {band0_c*vdd}
Vb1 band1 0 {band1_c*vdd}
Vb2 band2 0 {band2_c*vdd}

xpll vdd 0 ref en hold band0 band1 band2 p0 p1 p2 clk_en fdiv near_lo near_hi clk_out0 clk_out1 clk_out2 clk_out3 pll_top

* fdiv at its rated load
Cfdiv fdiv 0 100f

* each clock output loaded with 0.5 pF
Cl0 clk_out0 0 0.5p
Cl1 clk_out1 0 0.5p
Cl2 clk_out2 0 0.5p
Cl3 clk_out3 0 0.5p
