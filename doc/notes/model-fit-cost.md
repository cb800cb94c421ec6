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
3.5 /V. The bias step runs 15 ns after the step. The divider is clocked through kit inverters over
5·N + 2 cycles at 40 steps a cycle. The PFD sees two edge pairs 8 ns apart at 10 ps. The fit then
took 3.2 CPU minutes at tt, with the ring and the other blocks side by side on two cores. The
converter's delay is left out of the divider's delay, because it moves only the static phase.
