# logic: STATUS after a calibrate or relock write

Seen: the firmware bench read the old lock with cal_busy clear right after a CTRL.calibrate write
(`doc/notes/firmware-command-status.md`). The logic bench's `command_status` cases write calibrate
and then relock at each eighth of a reference period after a reference rise, from lock at N = 12,
and read STATUS back to back. On the RTL of 8fdf9f6 both fail. At pclk 200 MHz the first read after
every write showed the old lock (STATUS 0x01). At 50 MHz the first read after a single write did
the same, and after two writes back to back the first read, 0.18 µs after the first write, showed
neither locked nor cal_busy (0x00).

Cause: nothing in the bus domain marked a command at its write. The command crossed to ref as a
toggle and locked came back through two more flip-flops, so STATUS showed the old lock for about
three reference and three pclk cycles. Once the sequencer had taken a relock, it closed the gate for
8 cycles before its search set cal_busy, and after the search cal_busy fell while the loop was
still acquiring, so STATUS read 0x00 in both spans.

Fix: `rr_regs` sets cal_busy, and clears locked, at the edge of the write, as it does hop_busy at a
RATIO write. `rr_seq` keeps a command open from its take until lock or its error state, and the bus
clears the bit only when the command is no longer pending, its toggle has been echoed, the cycle
after the echo has passed and the open level has fallen. The bit is thus decided by the command's
own toggle, never by a level from before the write. With ref stopped the watchdog's search error
ends the command from pclk, and CTRL.en = 0 drops it. The four cases pass at tt
(`signoff sim`, logic bench), and `rr_ctrl_tb` checks the bit at the write's edge.

The firmware still waits for cal_busy after a command, which now passes at the first read. Its
register fake in `tests/test_firmware.py` models the logic before this fix, and a firmware without
the wait fails there, so the wait is kept.
