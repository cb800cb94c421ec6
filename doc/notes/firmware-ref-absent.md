# firmware: no flag when the reference is absent at power-up

Seen: in the firmware bench's `ref_absent_start` case (the reference stopped from reset, then
`rr_start(10)`), STATUS read 0x40 for the whole wait and the macro's `en` stayed 0. The case first
failed on its own expectation of STATUS = 0, since hop_busy stays set while the RATIO request waits
for a sequencer that never runs.

Cause: the sequencer raises `en` on the reference, and `en` at the pins is CTRL.en gated by it. The
watchdog runs only with `en` = 1 and counts fdiv edges, which a macro that is off never makes. With
no reference at power-up neither cal_err nor ref_lost can be set, and irq stays low. The logic
reports a reference lost after a start, never one that was absent before it.

Fix: in the firmware, whose time limit opens the time-limit branch when no lock comes within 200 µs
of STATUS reads. The relock is not seen within 5 µs, the restart times out as well, and the machine
ends in its fault state with CTRL.en = 0. Once the reference runs, `rr_start` locks (at 10 on
96a5498, firmware bench at tt). The case then expected hop_busy alone in STATUS.

The logic was then changed to set STATUS.ref_lost 64 pclk cycles after CTRL.en when no reference
runs (`doc/notes/logic-ref-absent.md`). The firmware now takes the ref_lost branch at once, every
rung times out in turn, and it ends in its fault state with the cause ref_lost, which the case
expects.
