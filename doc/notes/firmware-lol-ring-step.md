# firmware bench: a 12 % ring step raised no loss of lock

Seen: in the first run of the firmware bench (`signoff sim ... firmware`, on cffa432), the case
`recover_lol` failed. Every band of the model's ring was made 1.12 times faster while the loop was
locked at N = 10 in band 1, and for the next 150 µs the firmware stayed locked with STATUS 0x01, so
the lol branch was never taken (`failures` = 1).

Cause: the case, not the firmware or the logic. Band 1 still reaches 10·fref inside the control
window after a 12 % step, and the loop took the step up in vctrl before any lock window was more
than one count from W. The step did what a slow drift does, which the logic is meant to ride through.

Fix: the step is 1.5, beyond what band 1 can follow in the window. A lock window then fails, the
logic sets lol and searches again at N = 10, and the firmware clears lol, waits for the logic's own
relock and confirms it. On 96a5498 the logic relocked in band 0 and the confirmation lay 0.042 % from
10·fref (firmware bench at tt).
