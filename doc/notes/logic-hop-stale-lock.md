# logic: lock confirmed from the old ratio after a same-band hop

Seen: in the top-level testbench (`tests/logic/rr_ctrl_tb.sv`, `make rtl-test`), a same-band hop
from N = 15 to 14 went from hop to acquire at 72.727 µs and to locked 15 ns later, 0.3 µs after the
RATIO write. Two fresh windows take 1 µs, so the check "locked before fresh windows at the new
ratio" failed, and STATUS.locked would have confirmed the new ratio from the old one's windows (S4).

Cause: the lock detector kept its lock flag through the mask. The restart that clears it reached
`rr_lock` one cycle after the sequencer had entered acquire, and the sequencer read the old flag in
that cycle.

Fix: a masked detector clears its lock and its count of good windows, so lock after a hop needs
`LOCK_WINDOWS` new windows. The hop then locked at 74.758 µs, 2.1 µs after the write, and the lock
testbench checks that no lock comes before L windows after the mask.
