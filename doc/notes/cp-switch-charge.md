# cp: mismatch offsets were dominated by the switch nodes, not by the tails

Seen: with nominal offsets of about 1 ps, 12 mismatch seeds gave up to 25 ps, and in one seed
only 0.5 ps of it came from Iup - Idn; with mismatch only in the steering switches the spread
was 13 ps rms, only in the tails 5 ps.

Cause: the tails' drains (about 25 fF) settle through the switch resistance with a 100-200 ps
time constant, longer than the 200 ps pulse; any difference between the node's level when
steered to vctrl and when steered to dump (the follower's offset, about 2 ps per mV, and the
threshold mismatch of two minimum 0.5/0.13 switches, 15 mV rms) moves charge from vctrl every
cycle.

Fix: cascodes between the tails and the switches (the switch nodes zn and zp are now a few fF),
switches of 0.26 um length (0.75/0.26 N, 2/0.26 P: half the threshold spread of 0.5/0.13), and a
follower with 10/1 input pairs. 30 seeds at tt: see the pump bench's offset_ps.
