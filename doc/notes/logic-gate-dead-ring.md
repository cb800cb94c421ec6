# logic: the clock gate stayed open when fdiv stopped

Seen: in the top-level testbench (`tests/logic/rr_ctrl_tb.sv`, `make rtl-test`), the dead-ring case
stops fdiv and writes CTRL.relock. `clk_en` stayed high while `hold` rose 125 ns later and band
search changed the band, so the testbench's rules "clk_en and hold both high" and "band changed with
the gate open" failed at 131.96 µs and 131.99 µs. STATUS.locked was 0 and cal_err was set as
intended.

Cause: `clk_en` was a flip-flop of the fdiv domain alone, which took the sequencer's gate through a
synchroniser clocked by fdiv. With the ring dead there was no fdiv edge, and the flip-flop kept its
last value. A gate open on a dead ring passes nothing, but the first edges of a ring that starts
again would have reached the tile through the open gate before the enable crossed.

Fix: `clk_en` is the AND of the watchdog's flip-flop (fdiv) and the sequencer's gate (ref). It
still opens from fdiv, and closes from whichever domain acts first: ref for searches and hops, fdiv
in holdover. `d2s` retimes the level on its own clock as before. The same testbench then passed with
no failure.
