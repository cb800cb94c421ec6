# logic: a reference gap in band search stored a wrong band (V4)

Seen: in the logic bench's `ref_gap_search` case on the RTL of cb3db74, ref stopped for 100 fdiv
edges in the window of the second trial (band 2) at N = 15. Band 1 was stored as valid, where the
model's search gives band 3, and STATUS read 0x01 with no flag.

Cause: the fdiv count went on through the gap, so the trial counted too high and read as fast. The
watchdog's error in search needs 256 edges, and its short trip acted only on a closed loop.

Fix: in search the watchdog toggles a gap report at its short trip (8 fdiv edges). `rr_band`
restarts the trial under way in the same band from its settling, and STATUS.ref_lost is set. A
count is judged 12 cycles after its window, because the report can come up to three fdiv edges
after ref is back and then crosses to ref, so a trial takes 94 cycles in place of 82. At dcee3c2
band 3 was stored with ref_lost set and cal_err clear (`ref_gap_search`, logic bench at tt), and the
watchdog's testbench saw the report 12 fdiv edges after the last reference edge.
