* analog/window.spice: the control window (D1), as fractions of vdd; declared once, owned by bias + ring.
* vwlo = kwlo*vdd is the fast end, vwhi = kwhi*vdd the slow end, vpre = (vwlo+vwhi)/2.
.param kwlo=0.2 kwhi=0.45
