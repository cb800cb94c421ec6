# div: at ss_hot B's stage 1 was pulled up by fo alone in the swallowed cycle

Seen: with L as a clocked NAND and the fo inverter at 2.4/1.6 um, the chain counted N + 1 for N = 9
and 11 at ss_hot 2.7 GHz (and for odd N at tt 4.2 GHz), while 2.25 GHz at ss_hot was right (the
divider-alone transient that became benches/div_margin.sp, with that cell). A probe transient at ss_hot,
2.7 GHz and p0 = 1 showed f1 falling about 130 ps after the clock edge, l1 falling another 140 ps later,
and a2 at 0.6 V when the swallowed cycle ended.

Cause: the static latch opens on fo, so lo now falls after fo. In the swallowed cycle only fo's
0.9 um PMOS, in series with the clocked 1.8 um PMOS, pulls a2 up, and it starts late. The old cell
had mo's PMOS as well, which fell one inverter after its own flip-flop.

Fix: the A flip-flop's output stage (ab) is 1.5/1.8 um, the fo inverter 3/2 um, B's clocked PMOS
2.4 um and its fo PMOS 1.5 um. The chain then counted every ratio at tt 3.7 GHz, ss_hot 2.7 GHz and
ff_cold 5.4 GHz, about 18 % above divck's frequencies (the lean cell's note gives the committed
runs). At tt 4.2 GHz odd N still count N + 1: the margin is set by this path.
