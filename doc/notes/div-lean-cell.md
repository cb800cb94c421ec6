# div: a leaner 2/3 cell, 127 to 98 devices

The divider is still Vaucher's chain of three 2/3 cells in TSPC logic, and each cell still changes
state only at the rising edges of its input clock. What changed is how the cell keeps the end-of-cycle
signal mo. The old cell held it in a third flip-flop, mo+ = mi./A./B. Since A+ = /A./B, that is
mo+ = mi.A+: mo is high for exactly the A-high cycle that follows a cycle of mi. The new cell keeps
only mi, in a latch L that is open while fo (= A) is low and holds while fo is high, and forms
mo = fo.lo wherever it is used:

| signal | old cell | new cell |
|---|---|---|
| A (fo) | A+ = NOR(A,B) | A+ = NOR(A,B) |
| B (swallow) | B+ = A.mo.p | B+ = A.L.p |
| mo | flip-flop, mo+ = mi./A./B | fo.lo, with L = mi held from fo's rise |
| mi of the next cell up | mo | fi = fo and li = lo, NANDed inside L |

L is a clocked NAND of fi and li (PMOS on fo, NMOS on ab) and an inverter, so it has no precharged
node and lo does not glitch while L is open. It holds mi from fo's rise, before the next cell, which fo
clocks, can change it. The last cell's mi is always high, so that cell (analog/div23e.sch) has no
latch, its mo is its fo, and B+ = A.p. fdiv = f1.l1 is a NAND and an inverter in the divider.

| part | devices before | devices now |
|---|---|---|
| first and second cell (div23), each | 41 | 34 |
| last cell (div23e) | 41 | 24 |
| fdiv output stage | 4 | 6 |
| divider | 127 | 98 |

The loop deck holds 418 devices instead of 447. This is well short of half the divider. With the
state kept in true single-phase flip-flops (about nine devices each and two for each extra input),
the prescaler's two flip-flops and a latch that holds mi across fo's high time are the least that
was found for this cell. Half would need ratioed (E-TSPC) stages with static current, which were not
tried.

## Edges

The A and B states at each clock edge are those of the old cell, so each cell reads its ratio bit at
the same edge: B samples p at the edge that ends mo. Cell 1 reads p0 at fdiv's fall, cell 2 reads p1
at fdiv's rise, and cell 3 reads p2 two input cycles before the next fdiv, as the design review's R11
and the model's divider have them. fdiv rises and falls at the same ckd edges as before, one gate
later. The model was not changed. Its fit at tt (`signoff sim signoff/rollingrate.toml model --corner
tt`) passed its divider check (13 -> 14 launched at fdiv's rise, 14 -> 13 at its fall: periods 13,
12, 14, 13) and read t_div = 289.7 ps and an fdiv high time of one ckd cycle. Its rows at tt were met:
bandwidth 2.64 to 3.12 MHz, peaking 1.88 dB, hop settling 0.89 us, band hop 1.76 us (schematic and
model). That run took 161 s and 3.9 CPU-minutes. The same bench at ss_hot and ff_cold passed the
same check:

| corner | t_div | fdiv high | bw_low, bw_high | peaking | hop_settle | run |
|---|---|---|---|---|---|---|
| tt | 289.7 ps | 1 cycle | 2.64, 3.12 MHz | 1.88 dB | 0.89 us | 161 s, 3.9 CPU-min |
| ss_hot | 407.4 ps | 1 cycle | 1.99, 2.36 MHz | 1.96 dB | 1.09 us | 157 s, 3.7 CPU-min |
| ff_cold | 207.7 ps | 1 cycle | 3.69, 4.44 MHz | 1.76 dB | 0.72 us | 132 s, 3.2 CPU-min |

## Count at divck's frequencies

`signoff sim signoff/rollingrate.toml divck --corner tt,ss_hot` and `--corner ff_cold` (schematic):

| corner | f_max of the ring | input frequency | div_count | run time |
|---|---|---|---|---|
| tt | 2625 MHz | 3150 MHz | 0 | 351 s |
| ss_hot | 1851 MHz | 2221 MHz | 0 | 365 s |
| ff_cold | 3881 MHz | 4657 MHz | 0 | 379 s (377 s CPU) |

Every fdiv period was within 0.0005 input cycles of N. The three corners took about 18 CPU-minutes,
against 23.8 before (the old run's figure on a quieter machine). The tt and ss_hot runs ran side by
side, one core each, and their times are wall times.

The divider alone (benches/div_margin.sp and benches/div_margin_post.py, `make div-margin CORNER=...
FCK=...`, ckd from kit inverters, schematic) counts every ratio, every period exactly N input cycles
(to 0.001), at tt 3.7 GHz, ss_hot 2.7 GHz and ff_cold 5.4 GHz, about 18 % above divck's frequencies.
Each run takes 4 to 5 minutes. At tt 4.2 GHz it counts N + 1 for odd N (failures = 4). The path
that sets this margin is B's first stage in the swallowed cycle, pulled up through fo alone after fo
falls (see the note on that pull-up).

## Step cost

The loop bench's deck as signoff wrote it at tt, stopped after its first transient (10 ns at 5 ps,
hold = 1, 2,014 steps), was run twice side by side with the old and the new divider in the cells file
on the same shared machine:

| divider | run time | ms a step | matrix load | Newton iterations |
|---|---|---|---|---|
| old, 127 devices | 37.7 s, 39.2 s | 18.7, 19.5 | 32.2 s, 32.5 s | 6603 |
| new, 98 devices | 35.4 s, 36.7 s | 17.6, 18.2 | 29.5 s, 31.0 s | 6694 |

The cut is 6 %, about what 29 devices of 447 give. The loop bench's own first-transient line read
17.1 ms a step on the old tree (01:36, `signoff sim signoff/rollingrate.toml loop --corner tt`, stopped
after that line) and 18.4 and 19.2 ms on the new one later, with more load on the machine. Those
readings are not comparable with each other.

## The whole loop at tt

`signoff sim signoff/rollingrate.toml loop --corner tt` (schematic) ran whole with the lean divider:
band 3, locked 0.88 us and settled 1.32 us after hold's release, first three fdiv periods 15, 15, 15.

| row | figure |
|---|---|
| lock_typical, lock_corners | 1 |
| spur | -76.9 dBc |
| tie | 1.39 ps p-p |
| static_phase | 41.2 ps |
| power | 6.61 mW |

The run held 115,940 time steps and took 2416 s (40 CPU-minutes), 20.8 ms a step, its first transient
18.5 ms a step, on the same shared machine as the runs above. The CI run of 2026-12-20 read 20.3 ms a
step and 36 minutes at tt on the old divider on a quieter machine, so the run times cannot be compared
across the two.

