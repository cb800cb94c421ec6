# loop: the preset loop was still settling to its static offset in the measured window

Seen: transistor loop at tt (analog/pll_top, every block transistors), preset at the lock voltage with
ref on fdiv, 23 reference cycles after release: the ref-to-fdiv phase ran 0 -> -65 ps in 0.25 us and
rested near -62 ps; over the last 20 cycles TIE 63 ps p-p (limit 20), static phase 53 ps, spur -50.7 dBc
(signoff sim ... loop --corner tt, 16:57). Within a reference cycle the clock's TIE is below 1 ps:
the figure was the loop's settling, not jitter.

Cause: the preset started the loop at zero phase error, but the locked loop rests at its static offset
(about -60 ps at tt: PFD up/dn skew and pump mismatch), and the hold switch puts about 0.45 fC on vctrl
at release (+81 uV, -3e-4 in frequency). The loop answers this step with its natural response
(omega_n about 6 Mrad/s, zeta about 1): about 0.5 us, while the bench affords 0.36 us after release at
about 12 ms a step (doc/notes/loop-step-cost.md).

Fix: the forced preset is gone. A bench that starts the loop at its lock voltage and phase measures
only what it assumed, and its lock says nothing of acquisition. The final run now starts as the product
does, from the filter's own preset (hold ties vctrl to vpre) with the reference at its own phase, and
runs 1.5 us of acquisition before the 20 judged cycles, so the static offset has settled: at tt the
loop locked 1.14 us after release and read TIE 1.0 ps p-p, static phase 55 ps, spur -74.6 dBc
(`signoff sim signoff/rollingrate.toml loop --corner tt` on the bench with 2 us of acquisition,
17:12; doc/notes/loop-step-cost.md gives the cost).
