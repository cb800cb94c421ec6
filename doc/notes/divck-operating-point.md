# divck: the DC operating point of ring, d2s and divider did not converge

Seen: the first `divck` run at tt spent over 7 CPU minutes in ngspice's transient operating point
after gmin and source stepping had both failed, before the first transient had begun.

Cause: the deck holds an oscillator (no stable DC state), two AC-coupled d2s inputs resting at
their threshold, and three TSPC cells whose dynamic nodes float while the clock stands still:
the DC problem is nearly singular.

Fix: both parts of the bench start with `uic` (the ring from its `.ic`, the bias from zero, which
exercises its start-up); part 1 allows 5 ns more for the bias to settle before the frequency is
read, and part 2 discards the first 3*N input cycles. Each ratio's run then takes about 40 s.
