* the macro as the loop decks drive it: its supply, the reference path behind the source refs, the
* band code from .param band0_c..band2_c and four loaded clock outputs. The deck that includes it sets
* refs, p0..p2 and hold.

Vvdd vdd 0 {vdd}

* reference: 100 ps edges behind 100 ohm, then two kit inverters on their own supply (kept out of the macro's power)
Vddr vddr 0 {vdd}
Rref refs refr 100
xrefa refm refr vddr 0 sg13g2_inv_2
xrefb ref refm vddr 0 sg13g2_inv_2

Ven en 0 {vdd}
Vclken clk_en 0 {vdd}
Vb0 band0 0 {band0_c*vdd}
Vb1 band1 0 {band1_c*vdd}
Vb2 band2 0 {band2_c*vdd}

xpll vdd 0 ref en hold band0 band1 band2 p0 p1 p2 clk_en fdiv near_lo near_hi clk_out0 clk_out1 clk_out2 clk_out3 pll_top

* each clock output loaded with 0.5 pF
Cl0 clk_out0 0 0.5p
Cl1 clk_out1 0 0.5p
Cl2 clk_out2 0 0.5p
Cl3 clk_out3 0 0.5p
