# divck: behind a source resistance, the converter started 13 ns late under uic

Seen: with the part-2 sine fed through 200 ohm and the run started with `uic` after 5 ns + 2N cycles
of settling, the divck bench at tt counted N = 8 wrong: fewer than four fdiv edges came in the
judged window (`signoff sim signoff/rollingrate.toml divck --corner tt`). A copy of the deck with N = 8
alone showed ckd's tenth rising edge at 16.4 ns instead of about 3.4 ns at 3142 MHz, the first fdiv
edge at 13.5 ns, and the coupling node xp of the d2s at 1.21 V at 3.3 ns.

Cause: under `uic` every node starts at 0 V. With the ideal source on ckp, the input node took the
source's value at once and the MIM coupling capacitor started charged. Behind 200 ohm, ckp rises
from 0 V in the first picoseconds, the step passes through the 31 fF coupling capacitor, and xp
starts near 1.2 V. It relaxes towards the inverter's threshold through the 125 kohm bias resistor
(about 4 ns), and the converter gives no clean ckd until then.

First fix: part 2 starts from its operating point. The ring is cut off from ckp and ckn by 1 Gohm
(it is unpowered in part 2), and `.option rshunt=1e10` gives the dynamic nodes of the divider and
the retiming flops a DC path, as in the loop bench (doc/notes/loop-op.md). The operating point then
converged by gmin stepping, and ckd toggled from the start (tenth edge at 3.36 ns).

Seen next: with one run per ratio, each from its own operating point, the run at ss_hot lost N = 14:
gmin stepping, source stepping and the transient operating point all failed, which voids the whole
run (`signoff sim signoff/rollingrate.toml divck --corner ss_hot,ff_cold`). Starting that ratio
with `uic` instead did not help, because then the converter again needs about 13 ns to start.

Fix: part 2 is one transient from a single operating point at p = 0, which converged at every
corner. A piecewise-linear p steps through 0..7, each held for 6N input cycles; the first 2N after
each change are discarded and the next 4N are judged. The run then counted every ratio right at
3142, 2207 and 4653 MHz (tt, ss_hot, ff_cold) in 1425 CPU-seconds for the three corners, against
10 to 14 minutes a corner before.
