# logic: RATIO writes back to back lost or hidden (V1)

Seen: in the logic bench's `ratio_pairs` and `ratio_pairs_fast` cases, run on the RTL of cb3db74
(Icarus, with the bench's tt fit), two RATIO writes back to back left STATUS at 0x00, hop_busy
clear, before lock at the second ratio at all eight phases of a 50 MHz pclk against ref. At 200 MHz
the first pair locked with `p` at 12 while RATIO read 11, and STATUS read locked with hop_busy
clear. A write during a band hop (`ratio_during_hop`) read hop_busy clear right after the write.

Cause: RATIO was a bare toggle with its data beside it. Two writes within one synchroniser delay
cancelled in ref, the ratio could change under the sequencer, and hop_busy, the toggle compared with
a done toggle, read clear after any even number of writes.

Fix: RATIO is a request with an acknowledge. The bus holds a written ratio as pending and sends it
only while no request is in flight, which lasts until the sequencer's taken toggle has come back.
hop_busy is the pending flag, the flight, and a level from the sequencer that stays set from taking
a ratio until lock at it.

The first fix kept a done toggle, set to the taken toggle at lock. With one ratio taken and not yet
locked and the next one taken, the done toggle still held the value of the lock before, which equals
the new request, so hop_busy fell while the loop hopped (STATUS 0x00 at every phase, `ratio_pairs`).
The level closed it. At dcee3c2 the three cases pass, and the whole logic bench gives
`failures` = 0 (`signoff sim ... logic --corner tt`).
