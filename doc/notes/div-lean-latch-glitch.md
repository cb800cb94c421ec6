# div: the dynamic latch's output rose on every fall of fo

Seen: with B+ = A.L.p the chain counted every ratio at ff_cold 4.7 GHz, and still counted N + 1 for
odd N at tt 4.2 GHz (the divider-alone transient that became benches/div_margin.sp, with that cell). A
probe transient of the same circuit at tt, 4.2 GHz and p0 = 1 showed l1 rising to 1.07 V for about 60 ps
after each fall of f1, and f1 itself falling 120 ps after the clock edge (half a period is 119 ps).
At the edge that ends the swallowed cycle, B's stage-1 node a2 had only reached 0.61 to 0.65 V, and B
was set again. Enlarging the fo inverter to 3.6/2.4 um made it worse: no fdiv edge for odd N at all,
because the larger inverter slowed ab.

Cause: L was a TSPC-style p-latch (a stage precharged low while fo is high, then an output stage
opened by fo). When fo falls, the output stage opens at once on the precharged value, which reads as
mi = 1, until the first stage has evaluated. Every consumer masks this with fo, but B's stage 1 does
so only once fo is low, and fo was late.

Fix: L is a clocked NAND of fi and li (PMOS on fo, NMOS on ab) followed by an inverter. It is static
while open, so lo follows mi without a glitch, and it still holds while A is high. It has eight devices
against seven.
