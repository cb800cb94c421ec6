# pump: the offset figure moves with the time step

Seen: while the pump bench's run time was cut, one mismatch sample at tt (sample 1, the CI run's
seed) was run with the long transient's maximum step changed and nothing else.

| tmax | offset_ps | qnet_fc | idle_na | time points |
|---|---|---|---|---|
| 20 ps | 12.3 | −0.310 | 1.71 | 12,738 |
| 30 ps | 34.3 | +0.866 | 2.65 | 8,570 |
| 40 ps (the bench) | 11.4 | −0.289 | 1.51 | 6,541 |
| 80 ps | 19.1 | −0.482 | 8.43 | 3,582 |
| 150 ps | 49.5 | −1.249 | 4.98 | 2,284 |

Icp, the match at the window ends, the swing and the output capacitance agree to 0.5 % at every
step. Cause: the net charge of a cycle is the small difference of two pulses of about 5 fC each
(25 µA for the PFD's 200 ps reset width), and each pulse's integral carries the time step's error,
so a step that places the pulse edges differently moves the net by up to 1 fC (about 40 ps of
offset). The 40 ps step agrees with 20 ps within 1 ps here, but at 30 ps it does not, so the bench's
figure carries a numerical uncertainty of some tens of picoseconds on any one seed.

Not mended yet: the row (at most 150 ps, worst of 30 seeds 85.4 ps in the CI run of 6afd09a) keeps
its margin, and the planted fault cp_tail_mismatch is still caught by it. A figure that converges
needs the pulse edges resolved at a fixed fine step around every PFD edge; averaging over more
cycles would not help, because every cycle repeats the same error. Either way costs run time that
the budget does not have today.
