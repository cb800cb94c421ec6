# osc bench: no operating point at ss, 1.14 V, −40 °C with d2s's standby footers

Seen: after d2s gained its standby footers (V8), the osc bench found no operating point at the
crossing ss_cold (ss, 1.14 V, −40 °C, wcs passives). Dynamic and true gmin stepping, source stepping
and the transient operating point all failed for every one of its runs, and each ended on the time-out
(`make crossings` at 9f61751, build/crossings/osc/ss_cold). The sign-off's osc runs at ss_hot include
the same supply and temperature, so the row range_high would have been void there too.

Cause: the operating point of the converter's bias, not the ring. With the deck's `.option noopiter`
the solver starts from gmin stepping. On a copy of the deck that only solves the operating point,
every variant of d2s with the footer under its bias diode (XMFT, vb's diode returned through it)
failed, and every variant with that diode returned to vss converged. The circuit's DC solution is
the same in both, with the footer fully on.

First fix: `.option rshunt=1e9` in the osc deck, as the loop decks carry. On the copy the operating
point then converged at once, and the osc bench met its rows at the six conditions of ss_hot and at
ss_cold. In the CI run of b5595b3 it voided one run instead: at tt, 1.14 V, 27 °C one of the 56
transients stopped at 15.7 ns with "timestep too small" at the bias generator's enable node
(xb.enb), so range_low, range_high and band_overlap were not measured and the sign-off failed.

Checks of the two conditions (osc bench, `signoff sim`, one run each):

| deck | tt, 1.14 V, 27 °C | ss, 1.14 V, −40 °C |
|---|---|---|
| no shunt, `noopiter` | met | no operating point (time-out) |
| no shunt, plain Newton first | met | no operating point |
| `.nodeset` of the bias node | met | no operating point |
| rshunt 1e10 | transient stalls (xr.vbn1) | met |
| rshunt 1e9 | transient stalls (xb.enb) | met |
| rshunt 1e9, plain Newton first | transient stalls (xb.enb) | met |
| rshunt 3e8 | met | met |

Fix: `.option rshunt=3e8` (3.3 nS a node, against the ring's and bias's kilo-ohm nodes). It met every
row at the 18 conditions of tt, ss_hot and ff_cold and at ss_cold (osc bench, `signoff sim`), and the
tt figures move by at most 0.1 % from the CI run's (fmin 126.29 against 126.18 MHz at −40 °C,
1.14 V), the shunt's own load at the slow end. The stalls that move with the shunt's value show that the deck's
convergence is marginal with the new d2s. The lasting fix is in d2s, whose bias diode should return
to vss with the footer placed where it leaves a DC path; that changes the converter and waits for a
run of the gate, standby and loop benches.
