# div: ratio timing across every adjacent change (R11)

The three 2/3 cells read their ratio bits at three different edges. Cell 1 reads p0 at fdiv's fall,
cell 2 reads p1 at fdiv's rise, and cell 3 reads p2 two input cycles before the next rise. The logic
(`rr_hop`) launches p on fdiv's falling edge, just after cell 1 has read p0. The period in progress
then keeps the old ratio, and every later period counts the new one. A launch at fdiv's rise reaches
p0 in the period in progress but p1 and p2 only in the next, so that period counts the new p0 with
the old p1 and p2.

## Bench

The divhop bench (`benches/divhop.sp`, judged by `benches/divhop_post.py`) drives d2s and the divider
as in pll_top with a differential sine at 960 MHz (N = 15 at 64 MHz) behind 200 ohm, with the ring's
levels at lock. The wire loads of pll_top are on ckd (20 fF) and fdiv (30 fF). p0..p2 come from three
sg13g2_dfrbp_1 clocked by fdiv through one kit inverter, so they change at fdiv's fall, as the logic
launches them. Their D inputs step p through 0, 1, .. 7, 6, .. 0, which is each of the 14 adjacent
changes once.

D must never move near a clock edge of the flip-flops. A first run of 22.5 ns at p = 0 finds the first
falling edge of fdiv after 10 ns. The second run is the same up to then, and changes D half an input
cycle after that edge. Each later change comes 2·N_old + N_new input cycles after the last one, which
is the old ratio until the launch, the period in progress and two periods of the new ratio. All fdiv
edges of one kind lie on one grid of input cycles, so a wrong count would only move later edges by
whole cycles and never bring D within half a cycle of a clock edge. The post refuses a run in which a D
change lies within a quarter cycle of a clock edge, a launch does not follow the intended fdiv edge
within half a cycle, or the changes are not the 14 adjacent ones.

A change's periods are those of fdiv's rising edges that end after its launch and no later than the
next launch. A period is wrong-way when it is not a whole number of input cycles within 0.25, is
neither the old nor the new ratio, or is the old ratio after the new one has appeared. Every missing
one of the first three periods counts as wrong. The own row `div_hops` holds `hop_wrong_periods` to 0 at
every corner. The post also prints `hop_rule_mismatches`, the periods that differ from what the read
edges above predict for the launch edge of the run.

## Results

Schematic, `signoff sim signoff/rollingrate.toml divhop --corner tt` and then `--corner ss_hot,ff_cold`
at commit 8231ba5, and again `--corner tt,ss_hot,ff_cold` at commit 9ca4941 with the same figures. The
periods after every change are the same at the three corners. Each is given in input cycles, starting
with the period in progress at the launch.

| change | periods, launch at fdiv's fall | periods, launch at fdiv's rise |
|---|---|---|
| 8 → 9 | 8 9 9 | 9 9 9 |
| 9 → 10 | 9 10 10 | **8** 10 10 |
| 10 → 11 | 10 11 11 | 11 11 11 |
| 11 → 12 | 11 12 12 | **10** 12 12 |
| 12 → 13 | 12 13 13 | 13 13 13 |
| 13 → 14 | 13 14 14 | **12** 14 14 |
| 14 → 15 | 14 15 15 | 15 15 15 |
| 15 → 14 | 15 14 14 | 14 14 14 |
| 14 → 13 | 14 13 13 | **15** 13 13 |
| 13 → 12 | 13 12 12 | 12 12 12 |
| 12 → 11 | 12 11 11 | **13** 11 11 |
| 11 → 10 | 11 10 10 | 10 10 10 |
| 10 → 9 | 10 9 9 | **11** 9 9 |
| 9 → 8 | 9 8 8 | 8 8 8 |

| figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| `hop_wrong_periods`, launch at the fall | 0 | 0 | 0 |
| `hop_rule_mismatches`, launch at the fall | 0 | 0 | 0 |
| fdiv's fall to p, ps | 290 to 308 | 404 to 434 | 207 to 226 |
| ckd's rise to fdiv's fall, ps | 342 to 350 | 490 to 500 | 240 to 267 |
| fdiv high, input cycles | 1.06 | 1.09 | 1.05 |
| `hop_wrong_periods`, launch at the rise | 6 | 6 | 6 |
| `hop_rule_mismatches`, launch at the rise | 0 | 0 | 0 |

The launch at the rise comes from `make div-hops-rise CORNER=tt`, `ss_hot` and `ff_cold` at commit
23e460a (the same bench with `--at launch=1`, flip-flops clocked through two inverters). Its six
wrong-way periods, shown in bold, are those that the read edges predict, and p changed 217 to 451 ps
after fdiv's rise. The two delay rows and fdiv's high time are from the post's launch times and from the records of the
run at 9ca4941.

The launch at the fall has a wide margin on both sides. Cell 1 read p0 at the ckd edge that made fdiv
fall, 0.45 to 0.93 ns before p changes. The first later read is cell 3's, N_old − 3 input cycles after
fdiv's fall, which is 5.2 ns at N_old = 8 in this bench and 9.8 ns at 512 MHz in the loop, against at
most 0.43 ns from the fall to p.

## Model

`model/pll.py` already reads each bit at its cell's edge and launches a requested ratio at fdiv's
fall. For every adjacent change it gives the periods of both columns above, with fdiv high for one or
for three input cycles (`test_every_adjacent_change_counts_as_on_transistors` in the model's tests).
The model needed no change.

## Run time

A corner takes 11,124 (ss_hot) to 13,092 (ff_cold) time steps. The three corners took 10.8
CPU-minutes in the run at 9ca4941, and 14.5 in the runs at 8231ba5 while more jobs shared the
machine, so the bench adds 3.6 to 4.9 CPU-minutes a corner to the sign-off. With 50 steps an input
cycle, the bench's tt deck took 25,460 steps and 5.9 CPU-minutes (run with ngspice alone). At 20 steps
a cycle the periods were the same and the launch delays moved by at most 15 ps, so the bench uses 20.
