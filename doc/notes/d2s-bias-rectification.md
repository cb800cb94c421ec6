# d2s: a MOS pseudo-resistor walked the duty from 49 to 58 % over 150 ns

Seen: in the first `gate` run (tt) the buffered clock's duty rose steadily from 49 % in the first
burst to 57.8 % after 150 ns, and min_pulse_pct read 42.2 (row gate_pulse needs 45). Short
scratch runs (40 ns) had not shown it.

Cause: the bias resistors were PMOS 0.15/4 um with the gate at vss. Their conductance depends on
which terminal is higher, so the 0.6 V swing on the coupled input node was rectified: a small net
current moved the node's mean below the replica's threshold, with a time constant of tens of ns.

Fix: linear resistors, rhigh 0.5 x 10 um with 3 bends (about 125 kOhm; RC with the 31 fF coupling
capacitor 4.5 ns, corner 36 MHz). The duty then settled within a few ns and stayed; the replica
was re-centred (N 0.33 um) and the first ck inverter skewed (N 1.3, P 1.7 um) to make up the
lgcp's slower GCLK rise (2.6 % of duty at ss_hot, 1.5 GHz). gate: min_pulse_pct 49.2 (tt),
49.1 (ss_hot), 49.0 (ff_cold).
