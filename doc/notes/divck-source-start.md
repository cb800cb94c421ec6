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

Fix: part 2 starts from its operating point. The ring is cut off from ckp and ckn by 1 Gohm (it is
unpowered in part 2), and `.option rshunt=1e10` gives the dynamic nodes of the divider and the
retiming flops a DC path, as in the loop bench (doc/notes/loop-op.md). The operating point then
converges by gmin stepping, ckd toggles from the start (tenth edge at 3.36 ns), and 1 ns + 2N input
cycles of settling are discarded before the 4N judged cycles.
