# firmware: STATUS shows the old lock after a calibrate or relock write

Seen: in the firmware bench, the STATUS read that follows a write of CTRL.calibrate still reads
locked with cal_busy clear (`command_stale_reads` = 1 at pclk 50 MHz, on 96a5498, at tt). A
firmware that waited for locked with cal_busy clear after the write would take that read as the end
of the calibration and read the table before it was rebuilt.

Cause: in `rr_regs`, calibrate and relock are held in pclk until the sequencer is on and has echoed
the last command, then cross to ref as a toggle through two flip-flops, and locked and cal_busy come
back through two more. Nothing in the bus domain marks a command at the write's edge, as hop_busy
marks a RATIO write (S4). The RTL is as its manual describes, and `rr_ctrl_tb` reads STATUS 1 µs after
its calibrate write, when cal_busy is already set.

Fix: in the firmware. After either command it waits until it reads cal_busy set, which every band
search holds for microseconds, and only then waits for lock. A command that is not seen within
5 µs climbs the recovery ladder. The logic was then changed to set cal_busy at the write's edge
(`doc/notes/logic-command-status.md`), and the wait, kept, passes at the first read.
