# ring: the first netlist latched instead of oscillating

Seen: with the three cells wired p to p and n to n, the ring settled to a static state
(ckp = 1.20 V, ckn = 0.35 V at tt, vctrl 0.35 V) from any initial condition.

Cause: named by its outputs, each symmetric-load cell is non-inverting (a high inp pulls outn
down and leaves outp high), so three cells wired straight have even inversion and latch.

Fix: cell 3 drives cell 1 crossed (ckn to the inp gate, ckp to the inn gate) in `analog/ring.sch`;
the bench starts the ring from `.ic v(ckp)=1.2 v(ckn)=0.3`, and prints `dead_runs` (0 at every
one of the 18 conditions a corner).
