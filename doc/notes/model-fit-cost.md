# model: the first block fit at tt took 5.0 CPU minutes

Seen: the first run of the `model` bench at tt (`signoff sim signoff/rollingrate.toml model --corner tt`)
spent 5.0 CPU minutes in ngspice before the model started, the whole of the fit's budget. The ring
with its bias and converter ran 48 transients, the divider 135 s and the PFD 58 s.

Cause: one time step of ring, bias and d2s costs 12 to 18 ms, and each transient begins with an
operating point of about 1.6 s. The ring was measured at five points for each fitted band over
2.5 cycles of settling and 4.5 counted cycles, and a first guess of 1 GHz was run again for most
bands. The divider was clocked through d2s from a sine over 7·N cycles at 60 steps a cycle, and the
PFD ran four reference periods at 5 ps.

Fix: the ring is measured at vwlo, vpre and vwhi only (vpre once for every band), over 1.5 cycles of
settling and 3 counted cycles, with each guess taken from the band's vpre frequency and a slope of
3.5 /V (5 /V toward the slow end). The bias step runs 15 ns after the step. The divider is clocked
through kit inverters at 30 steps a cycle, and the same run checks where each ratio bit is read. The
PFD sees two edge pairs 8 ns apart at 10 ps. The converter's delay is left out of the divider's
delay, because it moves only the static phase. The ring and the other blocks run side by side on
two cores. The fit now takes 3.0, 2.7 and 3.1 CPU minutes at tt, ss_hot and ff_cold (`fit_cpu_min`
of the `model` bench), of which the divider's run with its read-edge check is about 1.2.
