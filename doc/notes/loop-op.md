# loop: the operating point of pll_top fails with d2s and div together

Seen: the loop bench with the transistor d2s and div (other blocks stand-ins; also d2s + div alone,
ckp/ckn static, en = clk_en = vdd, p = 7) stopped before its first transient: gmin stepping, source
stepping and the transient op all failed, with NaN on the clock gate's flip-flops and the TSPC nodes.
Either block alone converges (the divider only through the transient op).

Cause: with ckd static, the TSPC cells' dynamic nodes have no DC path (both their pull-up and pull-down
are off), and the clock gate's retiming flops are clocked by fdiv, which comes from those nodes: the
Jacobian is singular at the start and Newton runs away.

Fix: `.option rshunt=1e10` in benches/loop.sp: 1e10 Ohm from every node to ground. The operating point
then converges at once by gmin stepping. The leak from vctrl (about 0.04 nA) moves 0.6 aC a reference
cycle against the pump's 8 uA: about 0.1 fs of static phase.

Seen again: with the ring of four copies and the lean divider, the operating point of the loop deck
at ss_hot failed once more (gmin stepping, source stepping and the transient op, "trouble with node
xpll.xpfd.fua"), both for the two runs' state run and for the full deck of benches/loop.sp, in the
sign-off run of commit e8d2379 (`.ci/run` on a clean clone, 2026-12-21). The same decks converged
with the previous divider, and with no `.ic` at all.

Cause: the same singular start, now at ss_hot with the lean cell's latch among the dynamic nodes.
The leak of 1e10 Ohm was too weak a DC path there.

Fix: `.option rshunt=1e9` in benches/loop.sp and benches/loop/preset.sp. The state run and the full
deck at ss_hot then reach their operating point (ngspice on the two decks of that run, 2026-12-21).
The leak from vctrl is about 0.4 nA, 6 aC a reference cycle, which the pump's 15.8 uA at ss_hot
balances with about 0.4 ps of static phase against the row's 150 ps. (The figure of 0.1 fs above
for 1e10 Ohm was wrong by a factor of about 1000: 0.6 aC against 8 uA is about 0.08 ps.)
