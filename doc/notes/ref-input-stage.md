# pll_top: a kit buffer on ref still follows the source's edge

Seen: review item V6 asked for a kit buffer between the ref pin and the PFD. A transient of the kit
cells alone, not kept in the project, (linear ramps at the input, 20 fF at the output, schematic, tt) put the rising
delay of sg13g2_buf_2 at 104 ps for a 0.1 ns ramp (10–90 %), 252 ps for 1 ns and 397 ps for 3 ns
(134, 313 and 492 ps at ss_hot). The lock point would have moved by +145 ps from 1 to 3 ns edges,
as far as the −170 ps that the dynamic flop moved it by before. buf_1, buf_4 and buf_8 moved by 125
to 187 ps, and an inv_8 driving an inv_1 by 70 ps.

Cause: on a slow ramp both devices of the first inverter conduct for most of the edge, and its output
only moves once the input is well past the threshold. The lag grows with the ramp time.

Fix: the PFD uses only ref's rising edge, so the input stage is a sg13g2_nor2_1 with both inputs on
ref, then an sg13g2_inv_2 (refb, to the PFD and win). The nor's two series pull-ups put its threshold
for a rising input well below vdd/2, which a slower ramp reaches earlier against its 50 % point, and this
offsets the lag. Rising delays at 20 fF in the same transient: 164 and 158 ps for 1 and 3 ns at tt,
216 and 243 ps at ss_hot, 111 and 62 ps at ff_cold, and 109 ps for 0.1 ns at tt. The falling edge is
slower (383 ps for 1 ns at tt) and only starts the PFD flop's precharge and win's latch.

## The fdiv drivers

The loop aligns refb and fdivp at the PFD, so the static phase at the pins is the PFD's own skew plus
the ref stage's delay, less the PFD driver's, plus the pin driver's. With a sg13g2_buf_2 for the PFD
and a sg13g2_buf_8 for the pin (106 ps into 130 fF at tt), the sum came to about +150 ps at tt and
+210 ps at ss_hot at the rated 1 ns edge and 100 fF load (estimate from the cells' delays and the PFD
skew of the CI run of ceb9c92), on the row's limit. The PFD's driver is now a sg13g2_dlygate4sd2_1
(196, 270 and 147 ps rising at tt, ss_hot and ff_cold), which tracks the ref stage and the pin driver
over corners.

## Loop at the rated pins

The loop bench drives ref with 1 ns (10–90 %) ramps and loads fdiv with 100 fF
(benches/loop/macro.sp). Every loop row is met at the three corners (`signoff sim
signoff/rollingrate.toml loop --corner CORNER -j 1`, schematic, the tree of 8f49028, tt and ss_hot side
by side, then ff_cold beside the 3 ns run below, on a machine shared with other jobs). The CI run of
ceb9c92 had a 100 ps source behind two kit inverters and no load on fdiv.

| figure | tt | tt (CI) | ss_hot | ss_hot (CI) | ff_cold | ff_cold (CI) |
|---|---|---|---|---|---|---|
| `locked` | 1 | 1 | 1 | 1 | 1 | 1 |
| `static_phase_ps` (signed: fdiv after ref) | 64.9 (+) | 41.6 (−) | 80.3 (+) | 57.4 (−) | 44.4 (+) | 18.6 (−) |
| `updn_skew_ps` | −8.9 | −6.3 | −6.2 | −6.8 | +2.9 | +7.1 |
| `lock_us` / `settle_us` | 0.88 / 1.33 | 0.88 / 1.30 | 0.75 / 0.98 | 0.72 / 0.97 | 0.11 / 0.44 | 0.11 / 0.39 |
| `tie_pp_ps` | 1.9 | 3.1 | 3.5 | 3.2 | 3.1 | 1.7 |
| `spur_dbc` | −74.9 | −76.6 | −76.7 | −70.9 | −64.7 | −70.7 |
| `vctrl_ripple_mv` | 0.32 | 0.33 | 0.29 | 0.29 | 0.47 | 0.48 |
| `power_mw` | 10.01 | 9.99 | 8.91 | 8.90 | 11.62 | 11.60 |
| `correction_mv` (two runs) | | | +0.51 | +0.33 | +1.40 | +1.08 |
| time steps, CPU-minutes | 98,437, 40.1 | 98,231, 37.5 | 78,206, 32.9 | 77,942, 29.6 | 69,131, 33.7 | 68,182, 28.8 |

The phase changed sign because the PFD now compares refb with fdivp and the pin is driven by its
own buffer. The PFD's driver could be lengthened to bring it nearer zero, which was not needed for
the row.

## The ref edge against the lock point

The same loop at tt with 3 ns ref edges in place of 1 ns (`make ref-edge-loop CORNER=tt
REF_EDGE=3n`, a copy of the tree with only the transition changed) locked with a static phase of
71.7 ps against 64.9 ps, TIE 4.5 ps, spur −78.3 dBc and 10.00 mW. In the review's runs before the fix, edges of
3.0/2.1 ns moved it from 41.6 to −128 ps. `make ref-edge` (benches/ref_edge.sp, the macro held at
vpre, schematic) gives the delay from the ref pin to the PFD's input at each corner, whose change
moves the lock point by the same amount:

| ref edge (10–90 %) | tt | ss_hot | ff_cold |
|---|---|---|---|
| 0.1 ns | 94.9 ps (−78.2) | 126.6 ps (−105.8) | 71.0 ps (−45.0) |
| 1 ns (rated) | 173.0 ps | 232.4 ps | 116.0 ps |
| 3 ns | 171.5 ps (−1.6) | 264.6 ps (+32.2) | 69.6 ps (−46.4) |

In parentheses, the change against 1 ns. From the loop figures above, the static phase stays
between about −25 and +80 ps for edges from 0.1 to 1 ns and below 115 ps at 3 ns (estimate). The
deck's −1.6 ps at tt and 3 ns compares with +6.8 ps in the loop. The falling delay to refb is 394,
484 and 316 ps at 1 ns, so win's flags follow ref's fall by about half a nanosecond more than before.
