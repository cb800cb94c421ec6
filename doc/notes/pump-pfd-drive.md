# pump: offset with the pfd's own pulses is about ten times that of ideal pulses

Seen: the pump bench with ideal 200 ps up and dn pulses read 3.2 ps of offset at tt with the
three-copy pump. Driven by the pfd, whose ref and fdiv come through two kit inverters each from
a 200 ohm source with 100 ps edges, it read 41 ps (`signoff sim signoff/rollingrate.toml pump
--corner tt --samples 0`). The pfd's up pulse was 237 ps wide and rose 16 ps before dn, whose
pulse was 226 ps, so up carries about 11 ps more charge a cycle, and the two switch pairs see
different edges.

Cause: the two flip-flop paths of the pfd are not mirror images at the picosecond level, and the
ideal pulses hid that. This is the part of the static phase that the first pump bench could not
explain.

Seen next: with the held up and dn pulses (for the match at the window's ends) placed after the
aligned cycles, the net charge per cycle read 0.1 fC, but 1.0 fC once the bench ran longer. A
4 ns held pulse moves the dump node by about 0.2 V, and the pump's periodic state is reached only
about four cycles after it. From the operating point it takes longer still, so the first short
bench measured a transient, not the offset.

Fix: the bench holds the pulses in cycles 1 and 2 and measures the offset over cycles 7 to 10.
The offset stays well inside the 150 ps row, and the loop's static phase includes it.
