# agree: the transistor loop did not start in lock at the model's lock voltage

Seen: the first version of the agree bench (`signoff sim signoff/rollingrate.toml agree --corner
tt,ss_hot,ff_cold -j 3`, schematic, 2026-12-21) started the transistor loop at N = 14 with vctrl and
C1 at the model's lock state and its reference placed at the model's phase. Before the phase step the
transistors' ref-to-fdiv phase ran away from the model's, and that offset stayed in the phase step's
response.

| corner | band | difference before the step (`start_err_ps`) | `phase_step_err_pct` (worst edge) | `freq_step_err_pct` |
|---|---|---|---|---|
| tt | 3 | 154.8 ps | 18.3 % (edge 9) | 3.9 % |
| ss_hot | 5 | 12.7 ps | 4.6 % (edge 59) | 4.0 % |
| ff_cold | 1 | 123.7 ps | 13.6 % (edge 8) | 3.5 % |

Cause: the model's tuning curve of a band is a quadratic in ln f through the ring measured at vwlo,
vpre and vwhi. Between those points it is off by up to about 1 %. The fit's own ring bench, run at
ff_cold in band 1 at the model's lock voltage of N = 14 (0.4330 V), gave 899.04 MHz against the
model's 896 MHz (+0.34 %), which is the frequency the transistors started at. The loop then pulled
fdiv ahead by 124 ps in three reference cycles, and the pull-in overlapped the phase step's first
edges. Nine points across the window at ff_cold showed the quadratic off by −0.88 % to +0.54 %.

Fix: the agree bench measures the ring in that band, with the fit's own bench, at the model's lock voltages of
N = 13.5, 14.5 and 15.5, and the model takes the quadratic through those three points over their
span (`model.fit.refine_band`), continued linearly in ln f beyond it. At ff_cold the refined curve
is within 0.01 % of the ring at N = 13.7 to 15.3, and its d ln f/dV is 3.5 % lower than the window's
quadratic gave. A quartic through the window's points and the two lock points was tried first: it
passed through all five and was off by up to 5.3 % between vwlo and vpre, so it was dropped. The
model and jitter benches keep the window's quadratic.
