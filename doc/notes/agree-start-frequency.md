# agree: the transistor loop did not start in lock at the model's lock voltage

The agree bench starts the transistor loop at N = 14 with vctrl and C1 at the model's lock state and
its reference placed at the model's phase. Every figure below is from `signoff sim
signoff/rollingrate.toml agree --corner tt,ss_hot,ff_cold -j 3` on the schematic netlists
(2026-12-21), one run for each version of the bench.

| version | corner | level (`level_pct`) | difference before the step (`start_err_ps`) | `phase_step_err_pct` (worst edge) | `freq_step_err_pct` |
|---|---|---|---|---|---|
| window's quadratic | tt | | 154.8 ps | 18.3 % (9) | 3.9 % |
| | ss_hot | | 12.7 ps | 4.6 % (59) | 4.0 % |
| | ff_cold | | 123.7 ps | 13.6 % (8) | 3.5 % |
| curve over the run's span | tt | | 19.5 ps | 3.6 % (50) | 2.6 % |
| | ss_hot | | 121.2 ps | 15.0 % (15) | 2.9 % |
| | ff_cold | | 2.1 ps | 2.5 % (7) | 2.0 % |
| span and level | tt | −0.04 % | 4.6 ps | 3.6 % (50) | 2.6 % |
| | ss_hot | −0.26 % | 10.3 ps | 5.0 % (59) | 3.0 % |
| | ff_cold | +0.00 % | 2.1 ps | 2.5 % (7) | 2.0 % |

## The window's quadratic

Seen: before the phase step the transistors' ref-to-fdiv phase ran away from the model's at tt and
ff_cold, and that offset stayed in the phase step's response.

Cause: the model's tuning curve of a band is a quadratic in ln f through the ring measured at vwlo,
vpre and vwhi, and between those points it is off by up to about 1 %. The fit's own ring bench, run
at ff_cold in band 1 at the model's lock voltage of N = 14 (0.4330 V), gave 899.04 MHz against the
model's 896 MHz (+0.34 %), which is the frequency the transistors started at. The loop then pulled
fdiv ahead by 124 ps in three reference cycles, and the pull-in overlapped the phase step's first
edges. Nine points across the window at ff_cold showed the quadratic off by −0.88 % to +0.54 %.

Fix: the bench measures the ring in that band, with the fit's own bench, at the model's lock
voltages of N = 13.5, 14.5 and 15.5, and the model takes the quadratic through those three points
over their span (`model.fit.refine_band`), continued linearly in ln f beyond it. At ff_cold the
refined curve is within 0.01 % of the ring bench at N = 13.7 to 15.3, and its d ln f/dV is 3.5 %
lower than the window's quadratic gave. A quartic through the window's points and the two lock
points was tried first: it passed through all five and was off by up to 5.3 % between vwlo and vpre,
so it was dropped. The model and jitter benches keep the window's quadratic.

## The ring in the macro at ss_hot

Seen: with the refined curve, tt and ff_cold started in lock, but ss_hot now started 121 ps away
after three cycles, where the window's quadratic had started within 13 ps.

Cause: at ss_hot the ring in the macro runs slower than the ring bench at the same vctrl. Before the
first reference edge, with vctrl at 0.3972 V, the macro's clk_out0 ran at 895.3 MHz where the
refined curve gives 897.2 MHz (−0.21 %), and over the first reference cycles, with the PFD and pump
at work, at 893.7 MHz (−0.26 % at the start voltage). The ring bench with the converter's gate
open, the divider on ckd, the four buffers on ck and the loop decks' 1 GΩ shunts read 896.01 MHz
against 896.00 MHz without them, so the loads are not the cause. The pump's tails hang on vbn, and
its pulses and the rest of the macro move the ring's current, which the model does not hold. The
window's quadratic had been 0.2 % fast at that point, which hid the difference.

Fix: the band's level is taken from the transistors themselves. The bench runs the deck from the
model's start for two reference cycles with no step, scales the band's curve by the ratio of the
transistors' frequency over those cycles to the model's (`level_pct`, `model.fit.scale_band`), and
then plans and starts the judged run from the scaled model. A level more than 2 % off fails the
bench. The held run that gives the ring, converter and divider nodes serves both runs. With it every
corner starts within 11 ps of the model over the first four edges, and the largest difference in
each step's response now lies at its end (edge 50 at tt, 59 at ss_hot), where the two loops' static
phases differ by 69 and 94 ps (the model's converter delay and the PFD's input skew are left out of
it). The level run costs about 1.5 CPU-minutes a corner.
