# loop: the transistor run started in lock miscounted its first fdiv period

Seen: the first version of the loop bench's second run at ss_hot (band 5, vctrl and the filter's
inner node at the model's lock state 0.3773 V) started from the operating point with `.ic` only on
the ring's outputs and the filter's two nodes. The first fdiv edge came 5.87 ns after the start and
the second 12.3 ns after it, about 12 output cycles where N = 15, so the first comparison after the
placed one found fdiv 3.57 ns ahead of the reference, and 0.45 us later the phase was still 0.6 ns
off. A second version that took the ring, converter, gate and divider nodes from a held run left
the PFD's up output at 1.14 V at the start, so the pump lowered vctrl until the first fdiv edge.
Both runs were the bench's transistor run at ss_hot shortened to 0.45 us (schematic).

Cause: the TSPC divider's nodes and the second stage of each of the PFD's dynamic flops have no DC
path with their clocks static. The operating point, with the deck's 1e10 Ohm shunts, leaves them in
a state that is neither a counting divider nor an idle PFD.

Fix: the bench first runs the same deck for 45 ns with hold asserted (the PFD held in reset pumps
nothing) and takes the voltage of every node of the ring, the converter with its clock gate and the
divider a quarter output cycle after the first ckd edge that follows fdiv's second high time. The
judged run's `.ic` lines are those values, vctrl and the filter's inner node at the model's lock
state, and both PFD flops precharged and not set. Run again shortened to 0.45 us at ss_hot, the
first three fdiv periods counted 15, 15 and 15 output cycles, the first fdiv period was within 1 ps
of the reference period, the first comparison found fdiv 250.0 ps ahead, vctrl rose 0.33 mV across
it, and the phase error then fell steadily from -250 ps to -56 ps.
