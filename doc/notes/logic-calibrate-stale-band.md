# logic: calibrate locked in a stale band (V2)

Seen: in the logic bench's `stale_entry` case on the RTL of cb3db74, TABLE[7] held band 4, valid,
and calibrate at N = 15 stored band 3, but the loop locked in band 4 (STATUS 0x01, lol clear).

Cause: after the sweep's last search the sequencer read N = 15's entry in the next cycle from the
ref side's copy of the table. The new entry was still on its way through pclk and back, so the copy
held the old one.

Fix: `rr_table` gives the sequencer a search's own result until its copy holds it. The pclk side
echoes the result's request once it has written the entry, and the echo passes one flop more than
the entries. The first fix took the result one cycle after the search's pulse, which was the cycle
in which the sequencer read it, and the case still locked in band 4. The pulse itself now selects
the result. At dcee3c2 the loop locked in band 3 (`stale_entry`, logic bench at tt).
