# div: D12 missed on the drawn divider's extraction until cell 1 was redrawn

The divider is drawn by `layout/div.tcl` in Magic (`make build/layout/div.gds`), flat, and signed off
alone by `signoff/div.toml`. The first two drawings (commits 2ca290c and 126554c) were clean in DRC
and matched in LVS, but on their extraction every odd ratio was miscounted at all three corners. The
third drawing (commit ee6f7bd) draws cell 1 as a standard cell and meets D12 at every corner. The
schematic is unchanged.

## Floorplan of the first two drawings

All NMOS stand in one row and all PMOS in the row above, in stages, each stage's NMOS and PMOS
starting at the same x. From the left: cell 1 beside ckd, the fdiv stage, cell 2 and the end cell.
Series devices of equal width abut, so they share a diffusion strip and the node between them has no
wire. Every finger has its own gate pad of 0.3 µm, because the generator's pad spans both strips of
the finger and would short the gates of two abutted devices. The three-high stack of B's first stage
(1.8 µm a device) is drawn as two legs of 0.9 µm that meet at vss.

Sources and drains leave on Metal2 downwards and gates upwards, to Metal3 tracks in four bands
between and beside the rows. A track runs only between its own pins, the tracks are packed from the
left, and a net found in more than one band joins its tracks with one Metal4 jumper. The clocks (ckd,
f1, f2) and l1 keep the tracks beside them empty. vss and vdd are Metal3 rails along the bottom and
top edges, ckd is labelled at the left edge, fdiv at the right edge, and p0..p2 on their Metal4
jumpers at the bottom edge. Within a 2/3 cell the stages are placed as A2 A3 A1 I L B1 B2 B3.

## Bench

`benches/drawn/div.sp` drives ckd from a square clock through sg13g2_inv_1 and sg13g2_inv_2 with
pll_top's 20 fF of wire. fdiv drives the inputs of sg13g2_dlygate4sd2_1 and sg13g2_buf_8. p steps
through 0..7 in one transient, each ratio held for 6·N input cycles, the first 2·N discarded and every
later period judged against N within a quarter cycle. A ratio with fewer than four fdiv edges in its
window fails with no period checked. The input frequency is 1.2 times the drawn vco's band-7
frequency at the fast end of the window.

The figures below are for the second drawing.

| corner | fck | failures | periods checked | N = 9 | N = 11 | N = 13 | N = 15 |
|---|---|---|---|---|---|---|---|
| tt | 2884.5 MHz | 4 | 21 | 10 | no count | 14 | 16 |
| ss_hot | 2073.7 MHz | 4 | 21 | 10 | 14 | 14 | no count |
| ff_cold | 4174.5 MHz | 4 | 21 | 10 | no count | 14 | 16 |

Run: `signoff run signoff/div.toml` on the layout of commit 126554c, 78 s wall and about 4
CPU-minutes with the planted fault. Every even ratio is counted exactly. The layout of commit 2ca290c
gave the same four failures and 21 periods at every corner.

## Cause

Cell 1 swallows twice. In the cycle after the swallowed one, fo (f1) falls late, and B's first
stage (a2) rises only to about 0.5 V through the series PMOS on ck and fo before ckd rises again, so B
is set a second time. The path is the one that the lean cell's notes name as the divider's margin
(doc/notes/div-lean-swallow-pullup.md). The drawing loads every node of cell 1's two flip-flops with
wiring that the schematic does not have. The wiring below is the sum of the extraction's capacitors
on each net (build/extracted/div.spice, `signoff extract signoff/div.toml div`).

| net | commit 2ca290c | commit 126554c |
|---|---|---|
| f1 | 25.8 fF | 31.8 fF |
| l1 | 14.5 fF | 14.5 fF |
| ckd | 11.3 fF | 11.2 fF |
| x1/ab | 10.3 fF | 11.1 fF |
| x1/a2 | 8.9 fF | 9.6 fF |
| x1/bb | 11.5 fF | 11.0 fF |
| x1/pb | 7.2 fF | 5.9 fF |
| cell 1's A flip-flop (a1, b1, ab, pa, na, nb1, nc1) | 34.7 fF | 30.2 fF |
| cell 1's B flip-flop (a2, b2, bb, pb, n1b, n2b, nb2, nc2) | 45.8 fF | 43.2 fF |
| cell 1's latch (lb, pu, n1l, n2l) | 20.6 fF | 13.7 fF |
| cell 1's inner nets, summed | 101.1 fF | 87.2 fF |
| whole divider | 298.0 fF | 276.4 fF |

Abutment took six inner nodes of the stacks (na, nb1, nb2, nc2, n1l, n2l) from 1.6 to 2.7 fF down to
0.8 fF each, but the nets that
carry the margin are outputs of a stage (ab, a2, b2, bb, a1). Each of them reaches four bands (NMOS
drain, NMOS gates, PMOS drain, PMOS gates), so it carries three or four tracks, six to eight Metal2
stubs and a Metal4 jumper over the full height of the cell. Its capacitance is spread over ten or
more neighbours, none above 2.6 fF.

## Margin

Probe transients at tt were run from the bench's deck with the extraction's capacitors scaled by hand
on chosen nets of cell 1 (every capacitor that touches the net).

| extraction | nets scaled | factor | failures |
|---|---|---|---|
| commit 2ca290c | A, B and the latch | 0.5 | 0 |
| commit 2ca290c | A and B | 0.5 | 0 |
| commit 2ca290c | A and B | 0.6 | 0 |
| commit 2ca290c | A and B | 0.7 | 4 |
| commit 2ca290c | A alone, B alone, the latch alone | 0.5 | 4 |
| commit 2ca290c | ab, a2 and pb | 0.5 | 4 |
| commit 2ca290c | the latch with l1 | 0.5 | 4 |
| commit 126554c | A and B | 0.8 | 4 |
| commit 126554c | A and B | 0.7 | 4 |

The count is right once the two flip-flops of cell 1 carry together at most about 48 fF of wiring,
against 73.4 fF now. The latch, l1 and f1 do not set the margin.

Wider devices in the swallow path were tried on the extraction of commit 2ca290c by editing the
widths of its cell 1 devices. B's fo PMOS at 2.4 µm, alone or with B's clocked PMOS at 3.6 µm, left
the four failures. Those two together with a faster A (ab PMOS 2.4 µm, A's second stage at 1.8 µm)
left two (N = 11 not counted, N = 15 counted as 17), and a 3 µm fo inverter NMOS on top made it four
again. No schematic change was made.

## What was tried in the drawing

| change | effect |
|---|---|
| first drawing: one stage order, no alignment | cell 1 did not divide at ff_cold (ab reached 0.8 V), ab 19 fF, f1 38 fF |
| stages folded (A1 A2 B3 A3 B2 I L B1), tracks nearest the row first in the down bands | ab 14 fF, f1 31 fF, still no division at ff_cold |
| stages aligned between the rows, order A2 A3 A1 I L B1 B2 B3 | even N counted at ff_cold, odd N miscounted |
| PMOS and NMOS at the same tighter pitch | width 96 to 73 µm, little change in wiring |
| empty tracks beside the clocks | f1 35 to 26 fF, f2 40 to 28 fF, cell 1's inner nets unchanged (101 fF) |
| tracks 0.9 µm nearer the rows | about 10 % less on every net |
| equal-width series devices abutted, one gate pad a finger (commit 126554c) | width 73.4 to 58.3 µm, cell 1's inner nets 101 to 87 fF, the A and B flip-flops 80.5 to 73.4 fF |
| no empty tracks beside the clocks | height 31.1 to 23.9 µm, cell 1's inner nets 89 fF, f1 36 fF |
| the clocks packed last in every band | cell 1's inner nets 85 fF, f1 33 fF, l1 17 fF |
| track pitch 0.8 µm | cell 1's inner nets 89 fF |
| stages as B1 B2 B3 A1 A2 A3 I L, every flip-flop net between neighbours | the A and B flip-flops 73.2 fF (ab 13.4 fF, bb 8.8 fF) |

The last four were measured on the extraction only and not kept. The height of the bands is not what
sets the wiring, since a cell 7 µm lower gave the same capacitance.

## Fix: cell 1 as a standard cell

Cell 1 is drawn layer by layer at the left of the divider, beside ckd, and the fdiv stage, cell 2 and
the end cell keep the two-row style to its right. Every stage's PMOS stands directly above its NMOS on
one column grid of 0.255 µm, a gate that both rows share is one poly column, and series devices share
one strip with no contact on their inner nodes. The stage order is B1 B2 B3 A1 A2 A3 I L. Every net of
the cell has one Metal1 track in the 4.3 µm gap between the rows (seven tracks at 0.52 µm). Gates
reach their track on poly and sources and drains on Metal2, and a net whose NMOS pin shares a column
with another net's PMOS pin takes the lower track. Only ckd (left edge), p0 (bottom edge, Metal2) and
f1, l1, f2 and l2 (to the Metal3 tracks of the rows at the right) leave the cell. Cell 1 is 17.8 µm wide
(19.9 µm with its exits) and 11.1 µm high, and the divider 59.3 µm by 28.7 µm, or 1702.5 µm².

| net | commit 126554c | commit ee6f7bd |
|---|---|---|
| f1 | 31.8 fF | 23.5 fF |
| l1 | 14.5 fF | 15.3 fF |
| ckd | 11.2 fF | 5.3 fF |
| x1/ab | 11.1 fF | 6.0 fF |
| x1/a2 | 9.6 fF | 3.7 fF |
| x1/bb | 11.0 fF | 2.3 fF |
| cell 1's A flip-flop | 30.2 fF | 13.2 fF |
| cell 1's B flip-flop | 43.2 fF | 11.0 fF |
| cell 1's latch | 13.7 fF | 6.3 fF |
| cell 1's inner nets, summed | 87.2 fF | 30.5 fF |
| whole divider | 276.4 fF | 231.5 fF |

The two flip-flops now carry 24.2 fF, half of the 48 fF that the probes asked for. f2 and l2, which
reach cell 1 through its exit stubs and a Metal4 jumper, carry 35.3 fF and 20.3 fF.

| corner | fck | failures | periods checked |
|---|---|---|---|
| tt | 2884.5 MHz | 0 | 24 |
| ss_hot | 2073.7 MHz | 0 | 24 |
| ff_cold | 4174.5 MHz | 0 | 24 |

Run: `signoff run signoff/div.toml` on commit ee6f7bd, SIGNOFF PASS (DRC clean, LVS match, the
planted fault caught), 86 s wall and about 4 CPU-minutes.

While cell 1 was added, the Metal3 rails were found not to reach the cell's edges as the script
meant, because a loop variable overwrote the cell's width. The variable is renamed, so the rails now
span the full width.
