# div: the drawn divider misses D12 on its extraction

The divider is drawn by `layout/div.tcl` in Magic (`make build/layout/div.gds`) with the kit's MOS
generator and explicit wires, flat, and signed off alone by `signoff/div.toml`. DRC in the kit's deck
is clean, LVS matches analog/lvs/div.spice (98 devices, 7 ports), and the area is 2193.8 µm²
(73.37 µm by 29.9 µm) against the budget of 3000 µm². The row div_count is not met: on the
extraction every odd ratio counts N + 1 at all three corners.

## Floorplan

All NMOS stand in one row and all PMOS in the row above, in stages, each stage's NMOS and PMOS
starting at the same x. From the left: cell 1 beside ckd, the fdiv stage, cell 2 and the end cell.
Sources and drains leave on Metal2 downwards and gates upwards, to Metal3 tracks in four bands
between and beside the rows. A track runs only between its own pins, the tracks are packed from the
left, and a net found in more than one band joins its tracks with one Metal4 jumper. The clocks (ckd,
f1, f2) and l1 keep the tracks beside them empty. vss and vdd are Metal3 rails along the bottom and
top edges, ckd is labelled at the left edge, fdiv at the right edge, and p0..p2 on their Metal4
jumpers at the bottom edge. Within a 2/3 cell the stages are placed as A2 A3 A1 I L B1 B2 B3, which
keeps ab, a1, b1, lo and a2 within two stages of their loads.

## Bench

`benches/drawn/div.sp` drives ckd from a square clock through sg13g2_inv_1 and sg13g2_inv_2 with
pll_top's 20 fF of wire. The inv_2 is a little weaker than the converter's ckd driver (3/1.5 µm).
fdiv drives the inputs of sg13g2_dlygate4sd2_1 and sg13g2_buf_8. p steps through 0..7 in one
transient, each ratio held for 6·N input cycles, the first 2·N discarded and every later period
judged against N within a quarter cycle. The input frequency fck is 1.2 times the drawn vco's band-7
frequency at the fast end of the window in the CI run of commit f5bc9f7 of signoff/vco.toml.

| corner | fck | failures | periods_checked | ratios miscounted |
|---|---|---|---|---|
| tt | 2884.5 MHz | 4 | 21 | 9, 11, 13, 15 |
| ss_hot | 2073.7 MHz | 4 | 21 | 9, 11, 13, 15 |
| ff_cold | 4174.5 MHz | 4 | 21 | 9, 11, 13, 15 |

Run: `signoff run signoff/div.toml` on the layout of commit 2ca290c, 1 min 42 s wall and about
5 CPU-minutes with the planted fault. The same bench on the schematic (`signoff sim signoff/div.toml
div --corner tt --schematic`, and ff_cold) counts every ratio, every period within 0.0002 cycles of N.
On the extraction at tt every ratio is counted at 1.5 GHz, and the odd ratios fail at 2.6 GHz
(`--at fck=1.5e9` and `--at fck=2.6e9`).

## Cause

Cell 1 swallows twice. In the cycle after the swallowed one, fo (f1) falls late, and B's first
stage (a2) rises only to about 0.5 V through the series PMOS on ck and fo before ckd rises again, so B
is set a second time. The path is the one that the lean cell's notes name as the divider's margin
(doc/notes/div-lean-swallow-pullup.md). The drawing loads every node of it with wiring that the
schematic does not have:

| net | wiring on the extraction |
|---|---|
| f1 | 25.8 fF |
| l1 | 14.5 fF |
| ckd | 11.3 fF |
| x1/ab | 10.3 fF |
| x1/a2 | 8.9 fF |
| cell 1's inner nets, summed | 101 fF |
| whole divider | 298 fF |

Most of it is set by the style. Every output net reaches four bands (NMOS drain, NMOS gates, PMOS
drain, PMOS gates), so it carries three tracks, about eight Metal2 stubs of 1 to 4 µm and a Metal4
jumper over the full height of the cell (13 to 23 µm). x1/ab, for example, has 17 µm of Metal3,
19 µm of Metal2 and 20 µm of Metal4.

## What was tried

| change | effect |
|---|---|
| first drawing: one stage order, no alignment | cell 1 did not divide at ff_cold (ab reached 0.8 V); ab 19 fF, f1 38 fF |
| stages folded (A1 A2 B3 A3 B2 I L B1), tracks nearest the row first in the down bands | ab 14 fF, f1 31 fF, still no division at ff_cold |
| stages aligned between the rows, order A2 A3 A1 I L B1 B2 B3 | even N counted at ff_cold, odd N count N + 1 |
| PMOS and NMOS at the same tighter pitch | width 96 to 73 µm, little change in wiring |
| empty tracks beside the clocks | f1 35 to 26 fF, f2 40 to 28 fF, cell 1's inner nets unchanged (101 fF) |
| tracks 0.9 µm nearer the rows | about 10 % less on every net |

Probe transients made from the bench's tt deck (30 ns, p0 set at 17.6 ns, the extraction edited by
hand) showed where the margin is. Halving the wiring of cell 1's inner nets counts the swallowed
cycle right at 2.88 GHz. Halving that of f1, l1 and ckd alone does not, nor does a separate
inverter for cell 1's own fo, nor a ckd driver of the converter's sizes.

## Open

The row needs cell 1's inner wiring at about half of what this drawing gives. That calls for a
compact cell 1 with shared diffusion in its stacks and local Metal1 and Metal2 wiring between each
stage's NMOS and PMOS, in place of the channel bands, or else a faster swallow path in the cell.
Neither was done. The schematic is unchanged.
