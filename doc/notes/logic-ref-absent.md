# logic: no flag for a reference absent at power-up

Seen: with the reference stopped from reset and CTRL.en written, no STATUS flag was ever set and
`irq` stayed low (`doc/notes/firmware-ref-absent.md`). The logic bench's `ref_absent_start` cases
fail on the RTL of 8fdf9f6 at pclk 50 and 200 MHz: no `irq` 260 pclk cycles after the write.

Cause: the only reference check was the watchdog, which counts fdiv edges. The sequencer raises
`en` on ref, so with no reference the macro stays off and fdiv never runs. The same holds after
CTRL.en = 0 and 1 with ref stopped, where the frozen sequencer keeps `en` low.

Fix: bit 3 of the watchdog's reference count changes every 8 reference cycles and crosses to pclk
through `rr_sync`. While CTRL.en = 1, a pclk counter restarted by each change sets STATUS.ref_lost
at 64 and clears STATUS.locked, and `irq` follows a cycle later. At 200 MHz a running reference
restarts the counter within 26 cycles, and at 50 MHz the flag comes 1.28 µs after the write. Both
cases measure `irq` 65 pclk cycles after the CTRL.en write, then clear the flag and lock once the
reference runs, with no flag 20 µs later (logic bench at tt, `signoff sim`).

The flag now also comes ahead of the watchdog's search error when the reference stops in band
search. The firmware takes the ref_lost branch first and climbs to relock at the cal_err that
follows, and its bench's `recover_cal_err` case expects that order.
