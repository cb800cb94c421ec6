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

Fix: `.option rshunt=1e9` in the osc deck, as the loop decks carry. On the same copy the operating
point then converges at once; a `.nodeset` of the bias node or plain Newton converge as well, but the
shunt does not depend on d2s's inner names. The figures at tt are compared with the CI run in the
review of this change (osc bench, `signoff sim`).
