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
