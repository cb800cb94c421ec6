# div: the drawn divider misses D12 on its extraction

The divider is drawn by `layout/div.tcl` in Magic (`make build/layout/div.gds`) with the kit's MOS
generator and explicit wires, flat, and signed off alone by `signoff/div.toml`. DRC in the kit's deck
is clean, LVS matches analog/lvs/div.spice, and the area is 1811.6 µm² (58.25 µm by 31.1 µm) against
the budget of 3000 µm². The row div_count is not met: on the extraction every odd ratio is miscounted
at all three corners. The schematic is unchanged and counts every ratio.

## Floorplan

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

## Open

The row needs the two flip-flops of cell 1 at about two thirds of their present wiring. The four-band
style cannot give that, because every stage output must reach both rows' drains and both rows' gates.
A compact cell 1 is needed, in which each stage's NMOS and PMOS face each other across a short gap and
are joined by local Metal1 and Metal2, with tracks only for the nets that leave the stage.
