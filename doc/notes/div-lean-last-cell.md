# div: a lean cell with B+ = L.p never left its swallow state in the last cell

Seen: the first lean cell (two TSPC flip-flops and a dynamic latch L, B's stage 1 a NAND of lo and p)
counted N = 8..11 at tt and 3.2 GHz, and gave no fdiv edge at all for N = 12..15 (p2 = 1). The chain
used the same cell three times, the last one with fi and li tied high. Run: the divider-alone
transient that became benches/div_margin.sp, with this cell, at tt and 3.2 GHz.

Cause: B+ = L.p drops the factor A of the old B+ = A.mo.p. In a chained cell this is harmless, because
mi is low in the cycle after the cell's own mo (the next cell's mo is one of its cycles wide), so L has
cleared before B samples again. The last cell's mi is always high, so its L is always 1 and B = p2 at
every edge, and with p2 = 1 its A never rises.

Fix: the last cell is a cell of its own (analog/div23e.sch) without the latch. Its mo is fo, and B+ = A.p.
This also saves the latch and its inverter (24 devices against 34).
