* div_margin: the divider alone counts every ratio at a given input frequency
* Run by `make div-margin CORNER=... FCK=...`, which writes the corner's libraries, temperature, vdd and
* fck in front of this deck. ckd comes from a pulse through 100 ohm and two kit inverters (inv_2, inv_8)
* with 20 fF of wire, as a stiffer stand-in for the converter; fdiv carries 30 fF. Each ratio runs from uic
* for 12*N input cycles and writes fdiv_N.txt; benches/div_margin_post.py judges them.
.param vp0=0 vp1=0 vp2=0
.csparam fck={fck}
VDD vdd 0 {vdd}
Vck cks 0 PULSE(0 {vdd} 0.1n 30p 30p {0.5/fck - 30p} {1/fck})
Rck cks cki 100
Xi1 ckb cki vdd 0 sg13g2_inv_2
Xi2 ckd ckb vdd 0 sg13g2_inv_8
XCd ckd 0 cparasitic C=20f
Vp0 p0 0 {vp0*vdd}
Vp1 p1 0 {vp1*vdd}
Vp2 p2 0 {vp2*vdd}
XV ckd p0 p1 p2 fdiv vdd 0 div
XCw fdiv 0 cparasitic C=30f
* the dynamic nodes have no DC path with the clock still (doc/notes/divck-operating-point.md)
.option rshunt=1e10

.control
set num_threads=1
foreach c 0 1 2 3 4 5 6 7
  let b0 = $c % 2
  let b1 = floor($c/2) % 2
  let b2 = floor($c/4)
  alterparam vp0 = $&b0
  alterparam vp1 = $&b1
  alterparam vp2 = $&b2
  reset
  let nn = 8 + $c
  let tsto = 1e-9 + 12*nn/fck
  let tstp = 1/(50*fck)
  tran $&tstp $&tsto uic
  set nv = "$&nn"
  wrdata fdiv_{$nv}.txt v(fdiv) v(vdd)
end
quit 0
.endc
