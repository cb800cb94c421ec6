# bias: third attempt at the white noise at ss_hot (sixteen replica copies)

Tried: sixteen replica copies in place of twelve, with the vbp pass gate twice as wide. On the
bias_noise bench (3 pF on vbn):

| corner | white (32 MHz) | 1 MHz | power, lock region | power at vwlo | tracking peaking |
|---|---|---|---|---|---|
| tt | 5.77 nV/rtHz | 13.6 nV/rtHz | 2.08 mW | 2.88 mW | 0 dB |
| ss_hot | 8.43 nV/rtHz | 16.8 nV/rtHz | 1.40 mW | 1.91 mW | 0 dB |
| ff_cold | 4.25 nV/rtHz | 11.8 nV/rtHz | 3.33 mW | 4.59 mW | 0.9 dB |

(`signoff sim signoff/rollingrate.toml bias_noise --corner CORNER` on the changed netlist).

Cause: the replica is the smaller part of the white noise at ss_hot, so a third more copies
moves it by 0.55 nV/rtHz, while the replica's current grows with the copies and takes the lock
region at ff_cold past the 3 mW budget.

Not adopted. The bias stays at twelve copies. The white target is met at tt (6.2 nV/rtHz) and
ff_cold (4.6), and at ss_hot the best figure of the three attempts is 8.43 nV/rtHz against 8, so
that target stays open.
