jitter ring noise: the ring with its nine nodes held at one instant of the cycle
* The holds' currents are the devices' short-circuit noise currents into stage 2's nodes;
* control.spice moves the holds through the cycle and runs three noise analyses at each instant.
* vbn and vbp are held at their mean at lock: the bias generator's noise is a share of its own.
.include setup.spice

Vdd vdd 0 {vdd}
Vbn vbn 0 {vbn} ac 1
Vbp vbp 0 {vbp}
Vb0 band0 0 {b0*vdd}
Vb1 band1 0 {b1*vdd}
Vb2 band2 0 {b2*vdd}
XR vbn vbp band0 band1 band2 ckp ckn vdd 0 ring

* holds
Vh1p xr.n1p 0 0
Vh1n xr.n1n 0 0
Vh1t xr.t1 0 0
Vh2p xr.n2p 0 0
Vh2n xr.n2n 0 0
Vh2t xr.t2 0 0
Vh3p ckp 0 0
Vh3n ckn 0 0
Vh3t xr.t3 0 0

* sensed currents, 1 V per A: n2p alone, t2 alone, and their sum (the input device between them cancels)
Hp sp 0 Vh2p 1
Ht st 0 Vh2t 1
Hpt spt sp Vh2t 1

.include control.spice
.end
