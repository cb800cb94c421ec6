# lf: with the ladder off in standby, vctrl is not at vpre when band search counts

Seen (V8): the ladder (75 µA) is switched off with en by a footer (16/0.13, RL1 shortened by its
40 Ω so the taps stay at 0.200, 0.325 and 0.450 of vdd). In standby every tap rests at vdd, and
hold = 1 takes vctrl and C1 there too. When en rises, hold pulls vctrl from vdd to vpre (0.81 V)
through the ladder's Thevenin resistance, the hold switch and RZ into C1, with a time constant of
about 0.6 µs. The logic counts fdiv 64 + 48 reference cycles after en (1.75 µs), and vctrl is then
still 44.8 mV above vpre (standby bench, tt, release copy of pfd, cp, lf, bias and win). With
d ln f/dV about 4 /V at vpre, that moves the first trial's count by 4.07 fdiv edges over its 32-cycle
window, against half an edge that band search tolerates.

Cause: the filter's settling from a rail is about five time constants, and the logic's wait was
sized for a start with vctrl already held at vpre.

The other corners (standby bench, `signoff sim` at commit 7be0c04): 102.1 mV and 10.19 edges at
ss_hot, 15.7 mV and 1.38 edges at ff_cold.

The first count must start at least 312 reference cycles after en (4.9 µs) at ss_hot, 224 at tt and
160 at ff_cold, the earliest 8-cycle step whose window the settling moves by half an edge or less.

Fix: the logic now holds vctrl at vpre for 384 reference cycles from en before a search's first band
(N1, `doc/notes/logic-search-preset.md`), so the first count starts 432 cycles after en. The standby
bench counts there: 0.86 mV from vpre and 0.09 edge at ss_hot (standby bench, `signoff sim` at
9f61751), and the row release_count is met.
A keep-alive ladder of 40 times the resistance (about 2.3 µW) would hold vpre in standby instead,
but needs a switch at both ends of the main ladder and the comparators' own enable.

The release copy is now a bench of its own (`release`, `benches/release.sp`), so that the standby
deck runs the whole macro for 34 reference cycles rather than 8.5 µs. Its counts come from
`rtl/rr_timing.svh`, where the logic's start-up waits now live, and a test holds the deck's copy
equal to them. At tt it reads 0.10 mV and 0.0115 edge with the first count within half an edge from
224 cycles, as the combined deck did (release bench, `signoff sim` at tt).
