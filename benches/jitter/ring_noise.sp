jitter ring noise: the vco's ring with its nine nodes held at one instant of the cycle
* The holds' currents are the devices' short-circuit noise currents into stage 2's nodes;
* control.spice moves the holds through the cycle and runs three noise analyses at each instant.
* vbn and vbp are held on the vco's ports at their mean at lock, and vctrl with vbp, so the bias
* generator's noise ends in the sources: its share is counted on its own.
.include setup.spice

Vdd vdd 0 {vdd}
Vc vctrl 0 {vbp}
Ven en 0 {vdd}
Vbn vbn 0 {vbn} ac 1
Vbp vbp 0 {vbp}
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}
xvco vctrl en band0 band1 band2 ckp ckn vbn vbp vdd 0 vco

* holds
Vh1p xvco.xring.n1p 0 0
Vh1n xvco.xring.n1n 0 0
Vh1t xvco.xring.t1 0 0
Vh2p xvco.xring.n2p 0 0
Vh2n xvco.xring.n2n 0 0
Vh2t xvco.xring.t2 0 0
Vh3p ckp 0 0
Vh3n ckn 0 0
Vh3t xvco.xring.t3 0 0

* sensed currents, 1 V per A: n2p alone, t2 alone, and their sum (the input device between them cancels)
Hp sp 0 Vh2p 1
Ht st 0 Vh2t 1
Hpt spt sp Vh2t 1

.include control.spice
.end
