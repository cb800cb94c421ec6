# bias: replica error at the fast window end from a squeezed input pair

Seen: (1) with 2u/2u NMOS mirror diodes the mirror needed Vgs = 0.9 V, the PMOS pair left
saturation and rep sat at 0.477 V for vctrl = 0.35 V (the ring's swing off by 15 %); (2) with
4u/1u mirrors the swing error at vwlo = 0.2*vdd reached 7.2 % at 125 C (tt, 1.14 V): the pair's
common source was 0.78 V and the mirror diodes 0.63-0.68 V, so the pair ran at Vsd 0.10-0.16 V.

Cause: the inputs (rep, vctrl) sit at 0.23-0.57 V, so the PMOS pair's source is only about
0.8 V at the fast end and every 0.1 V of mirror Vgs comes out of the pair's Vsd.

Fix: pair bulk tied to its source (lower Vt), mirror diodes 12u/1u: 2.7 % at worst; then (for
noise, doc/notes/bias-noise.md) rppd loads of 2.15 kohm in place of the mirrors, which hold d1, d2
near 0.25 V: the swing error is <= 0.5 % over the window at all 54 corner conditions (osc bench,
`swing_err_max_pct`).
