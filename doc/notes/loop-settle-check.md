# loop: the settling check on single edges did not pass at tt

Seen: the first version of the loop bench's stop rule compared the ref-to-fdiv phase at three single
reference edges, 4 and 8 cycles apart, and required them to agree within 1.5 ps. At tt the run was
still not judged settled 1.59 us after hold's release, although the CI run of the committed tree had
locked (within 50 ps of its final phase) 1.14 us after release (`signoff sim signoff/rollingrate.toml
loop --corner tt`, stopped by hand at 1.67 us).

Cause, most likely: each reading is one crossing interpolated between 20 ps time steps. Where an
edge falls against the step grid changes from cycle to cycle, so single readings scatter by a few
picoseconds (the same interpolation gave 4.6 ps of TIE at tt in the CI run), and three of them
rarely agree within 1.5 ps even when the loop has settled.

Fix: the rule averages the phase over each of the last three groups of four reference cycles and
requires consecutive groups to agree within 2 ps, with four ref and four fdiv edges in every group.
A residual error decaying with the loop's time constant (about 0.17 us) then leaves less than about
7 ps to settle when the judged cycles begin, which adds at most about 5 ps peak to peak to the TIE
over the 20 judged cycles.
