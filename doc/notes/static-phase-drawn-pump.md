# Static phase with the drawn pfd and cp

Seen: with the drawn pfd, cp, lf and win in the loop and pll_top's estimated top wire loads,
static_phase rose from 65.8 to 128.4 ps at tt and from 85.4 to 163.3 ps at ss_hot, over the row's
150 ps (`signoff sim signoff/rollingrate.toml loop`, 2026-12-22, d2s and div on their schematics).
The pump's up-minus-dn width skew in lock moved from −7.2 to +42.2 ps at tt and from +1.6 to
+59.4 ps at ss_hot.

Cause: the drawn pump and PFD deliver about 1.1 fC more per aligned cycle than their schematics.
The pump bench without mismatch at tt (`signoff sim ... pump --samples 0`) reads qnet_fc −0.84 on
the schematics, −0.29 with the drawn cp alone, −0.91 with the drawn pfd alone and +0.25 with both.
The loop cancels that charge with a longer up pulse, which adds to the PFD driver's skew.

Fix: none in the pump. The top's own wires were taken from the assembled macro's extraction
(`layout/wire_loads.py`, the macro of branch `macro`, 2026-12-22) in place of the estimates, and two
of them carry the balance: fdivp has 55.6 fF against 10 fF estimated (the delay cell's output runs
down the vco's side to the PFD) and refb 42.1 fF against 20 fF. The slower fdivp edge moves the lock
point back by about as much as the pump's charge moved it. On the same leaves the loop then reads:

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| static_phase_ps | 0.7 | 34.6 | 15.0 |
| updn_skew_ps | +41.5 | +59.2 | +39.5 |
| tie_pp_ps | 0.97 | 0.60 | 4.74 |
| power_mw | 10.70 | 9.39 | 12.68 |

(`signoff sim signoff/rollingrate.toml loop --corner C`, 2026-12-22, pfd, cp, lf, win and vco
drawn, d2s and div on their schematics.) The lock point now depends on fdivp's route in the macro, so
a change of that route must be followed by the loop at three corners.

The final top wires from the macro with the redrawn d2s and divider (fdivp 59.2 fF, refb 42.1 fF)
and every leaf drawn give static_phase 13.7 / 53.7 / 6.4 ps at tt / ss_hot / ff_cold (loop bench,
CI run of b6afaef).
