# div: with B+ = L.p the first cell swallowed twice above 4 GHz

Seen: with the last cell fixed (see the note on the last cell), the chain counted every ratio at tt
3.2 GHz and ss_hot 2.25 GHz, but counted N + 1 for every odd N (mean periods 10, 12, 14, 16 for
N = 9, 11, 13, 15) at ff_cold 4.7 GHz and at tt 4.2 GHz. Runs: the divider-alone transient that
became benches/div_margin.sp, with that cell, at ff_cold 4.7 GHz and tt 4.2 GHz.

Cause: B+ = L.p needs L to fall within the swallowed cycle, after fo has fallen and the latch has
opened onto mi = 0. At these rates fo falls late in the cycle and L later still, so B samples L.p = 1 a
second time and A waits one more cycle. Only p0 (the first cell, at the full input rate) was affected.

Fix: B+ = A.L.p, a NAND3 of lo, fo and p in B's stage 1, as in the old cell. At the end of the swallowed
cycle A is low whatever L does. The cost is two devices in each chained cell.
