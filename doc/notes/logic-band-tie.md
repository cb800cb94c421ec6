# Band search: a near tie decided by the windows' phases

## Seen

On the model fitted from the drawn leaves, the logic bench failed two cases at tt
(`relock_window_ends` and `discharged_start`, CI runs of eb65da5 and b6afaef). At N = 13 the logic
stored band 2 where the model's search at vpre chose band 3, and the loop locked in either.

## Cause

Band search ends by comparing the chosen band with the next one up. The upper band wins when its
count is nearer W, which is when the two counts sum to less than 2 W. At tt, with vctrl at vpre, the
true counts over W = 32 cycles are

| N | bands | counts | sum |
|---|---|---|---|
| 10 | 1, 2 | 27.47, 36.83 | 64.30 |
| 13 | 2, 3 | 28.33, 35.17 | 63.50 |

(ring frequencies at vpre of the tt fit in the CI run of b6afaef). Each count is read as the integer
just below or just above its true value, depending on where the window opens in fdiv's period, so
the sum that is read lies up to two counts from the true one. At N = 13 the logic read 28 and 36 or
29 and 35, a tie, and kept the lower band. The model's search, opening its windows at other phases,
read 28 and 35. Nothing in the settling of vctrl differed between the two, and a search repeated in
the same conditions could store either band.

## Fix

When the sum that is read lies within `TIE_COUNTS` = 1 of 2 W, both bands are counted again, the
lower first, over `FINE_CYCLES` = 384 cycles (twelve windows), and that sum is compared with 2 × 384.
The two readings can then disagree with the true frequencies only when those sum to within 1/6 of a
count of 2 W. A sum read outside the zone is at least two counts from 2 W, so its true sum lies on
the same side and the coarse choice stands. `rr_band`, the model's `band_search` and the drift case's
band choice follow the same rule, and `rr_band_tb` gained cases with and without a near tie,
including one (29.4 and 34.4 counts) where the fine counts choose the upper band.

A search at a near tie takes 13.9 µs more (two trials of 446 cycles). A calibration that met one at
every ratio would take 165 µs, which the firmware's 200 µs limit still covers, and `rr_ctrl_tb` now
waits that long for it.
