# logic: CTRL.en = 0 did not reach the macro with ref stopped (V3)

Seen: in the logic bench's `en_ref_stopped` case on the RTL of cb3db74, CTRL.en = 0 written with ref
stopped left the macro's `en` pin at 1 half a microsecond later, with the loop held at vpre.

Cause: en passed only through the ref-clocked sequencer, which a stopped reference freezes. The
calibrate and relock toggles crossed beside en, and the sequencer clears a command while it reads en
low, so a command that arrived a cycle before en would be lost. That loss was found by reading. The
case's calibrate check passed on the old RTL too, because in Icarus the bits of one synchroniser
always resolve in the same cycle.

Fix: CTRL.en gates the sequencer's `en` and `hold` from a pclk flop. A rise of that flop waits until
the sequencer has been seen off, so the sequencer meets every en = 0. Calibrate and relock are held
in pclk until the sequencer is seen on and has echoed the previous toggle. At dcee3c2 the pins read
en 0, hold 1, clk_en 0 with ref stopped, and calibrate written with en while ref was stopped filled
every table entry once ref returned (`en_ref_stopped`, logic bench at tt). The sequencer's timing
after en is unchanged (64 cycles of bias, 48 of settling).
