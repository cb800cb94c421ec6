# win: a clocked latch on vctrl kicked 31 fC into the filter at every edge of ref

Seen: the first cut of `win` was two StrongARM latches with PMOS inputs (tail 1/0.13 um on ref,
inputs 6/0.5 and 2/0.5 um with their bulk on the tail node, the 3:1 width ratio giving the threshold
offset) and a ratioed SR latch on each output, 15 devices a flag. The win bench at tt with that
netlist in place of `analog/win.spice` (benches/win.sp at 9a8f1ab) read kick_fc = 30.9 fC around one
edge of ref: -30.9 fC at the fall and +29.8 fC at the rise. Its flags never changed in that run, so
no threshold was read (not analysed further, since the cut was dropped for its kick).

Cause: the latch's tail node swings by about half a volt at each edge of ref (an estimate), and the
input device on vctrl (6 um by 0.5 um) couples it through its gate capacitance. On C2 (7.2 pF) 31 fC
is a 4.3 mV step at every fall, returned at every rise: a 64 MHz square wave on vctrl, seven times
D13's ripple of 0.3 to 0.6 mV, which would put the reference spur near the -32 dBc row (an
estimate). A smaller input device trades the kick against its offset, since both scale with its
area.

Fix: a continuous amplifier ahead of a clocked register. The pair carries a constant current and
never switches, and the register's kick reaches only the amplifier's output. kick_fc is now 0.03 to
0.08 fC over corners (win bench, schematic, at 9a8f1ab), held under 1 fC by row `win_kick`. The
device count fell from 30 to 28.
