# osc bench: over one minute a condition once d2s loaded the ring

Seen: with the d2s instance in place of 10 fF stand-ins, 24 transients (8 bands at vwlo, vpre,
vwhi; 8 guessed cycles at 60 steps) took 96 s a condition (about 7 ms a step, twice the cost
without d2s).

Cause: d2s adds its inverters and the kit flip-flops and gate cell to every time step.

A second cause: each run did alterparam + reset, and reset re-read the whole kit cell library
that d2s pulls in (about 2 s a run, 66 s a condition even at 4900 steps).

Fix: 16 transients (vpre only at the nominal 1.2 V, for the tuning plot), 1.5 guessed cycles of
settling and 3 measured at 55 steps a guessed cycle, rerun when more than 10 % faster than
guessed (so >= 50 steps a measured cycle); the runs alter the sources (no reset). 42 s a
condition; frequencies agree with the long runs within 0.3 %, and exactly with the reset version.
