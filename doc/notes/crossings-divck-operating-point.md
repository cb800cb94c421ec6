# divck: no operating point at two hot crossings

Seen: in `make crossings` (at 4e23e95, and again from a clean clone at c5ed785) the divck bench voided
its run at ff_hot_low (ff, 1.14 V, 125 °C, bcs passives) and ss_hot_high (ss, 1.26 V, 125 °C, wcs
passives). Dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point
all failed in part 1, every node came back as nan, and row div_count was not measured
(build/crossings/divck/ff_hot_low and ss_hot_high, run.log). The same deck ran at ss_cold, ss_hot_bcs
and ff_cold_wcs and counted every ratio (at 2227, 2369 and 4449 MHz).

Cause: the deck's DC problem, not the divider's function. Part 1 holds the ring's outputs at their `.ic`
values (1.2 and 0.3 V) while the operating point is solved, so d2s drives a static clock into the
divider, whose TSPC nodes then have no DC path but the deck's `.option rshunt=1e10`. At the two hot
crossings with the stronger drive (fast devices at 1.14 V, slow ones at 1.26 V) that shunt was too weak.
Copies of part 1 at ff_hot_low, solved by a short transient, showed the following
(build/crossings/divck/ff_hot_low/spec/divck/ff_hot_low/run.sp, control section replaced):

| case | operating point |
|---|---|
| whole deck, `.ic` kept (as run) | failed after 52 s |
| `.ic` dropped | converged by source stepping (ckp = ckn = 0.71 V, the ring at its balance point) |
| divider removed | converged by gmin stepping in 3 s |
| rshunt 1e9 | converged (also at ss_hot_high) |

With rshunt 1e9 part 1 then read the ring's highest frequency (3094 MHz at ff_hot_low), but part 2
(the sine at 1.2 times it, behind 200 ohm, with the ring unpowered) failed its operating point in
the same way. Part 2 alone converged with rshunt 1e8 (gmin stepping, 3 s).

Fix: none in the blocks. The bench needs a stronger shunt on its dynamic nodes, `.option rshunt=1e8`
in benches/divck.sp (10 nS a node, against the loop deck's 1e9). A copy of the deck with that one line
changed, run by `signoff sim` on the same cells, gave these figures (schematic, 2026-12-21):

| corner | fmax_mhz | ftest_mhz | failures |
|---|---|---|---|
| ff_hot_low | 3094.2 | 3713 | 0 |
| ss_hot_high | 2358.9 | 2830.7 | 0 |
| tt | 2645.8 | 3175 | 0 |
| ss_hot | 1864.1 | 2236.9 | 0 |
| ff_cold | 3912.3 | 4694.8 | 0 |

The three sign-off corners read the same ring frequencies as the committed deck (2646, 1864 and
3912 MHz in the datasheet), so the shunt does not load the bias or the ring measurably. The deck now
carries rshunt=1e8, and doc/crossings.md is regenerated from the crossings run after the change.
The divhop and div_margin decks carry the same 1e10 shunt and were not run at the crossings.
