# logic: band search counted on a vctrl still moving to vpre

Seen: on the RTL of 7a8674c a search set its first band as soon as hold rose (relock, near-edge,
loss of lock, a hop to a ratio with no table entry), or 64 cycles after en at power-up, and its
first window opened 49 falls later. The logic bench's cases `relock_window_ends` and
`discharged_start`, run on that RTL at tt with the CI run's tt fit, found vctrl still 44.4 mV from
vpre at the opening of that window after a relock from either window end, and 38.5 mV below it after
a start from a filter at 0 V.

Cause: with hold = 1 vctrl returns to vpre through the hold switch and the ladder's tap (r_hold) in
series with R into C1. Its slow pole sets the time constant below. The other two poles, C2 through
R and the bias follower, are under 12 ns. The figures are the model's, from the fits of the CI run's
model bench, with the window ends at 0.20 and 0.45 of VDD.

| | tt | ss_hot | ff_cold |
|---|---|---|---|
| R, C1, r_hold | 1.93 kΩ, 139.9 pF, 4.41 kΩ | 2.16 kΩ, 153.9 pF, 5.26 kΩ | 1.73 kΩ, 126.0 pF, 3.80 kΩ |
| time constant | 0.91 µs | 1.17 µs | 0.71 µs |
| vctrl − vpre at the first window, relock from either window end | ±44.5 mV | ±52.2 mV | ±36.3 mV |
| the same, power-up from 0 V | −38.6 mV | −57.8 mV | −23.3 mV |

The offset falls to about 60 % of these by the window's close.

A trial counts W·f/(N·fref), so one count is 1/W = 3.1 % of frequency, or about 8 mV of vctrl at
the ring's 3.8 to 4.3 /V near vpre (model, three corners). The bands are 1.58 apart at vpre between
bands 0 and 1 and 1.11 apart between bands 6 and 7 (model at tt), so a 45 mV offset (17 % in
frequency) is more than a band step in the upper bands. At tt a static offset of 6 mV moves the
choice at N = 11, 9 mV at N = 14, 10 mV at N = 15 and 17 mV at N = 12, and at N = 8 bands 0 and 1
count 25 and 39, a tie. The model's search run in the RTL's old timing stored band 2 in place of 3
at N = 15 from 0 V with tt's filter, and with ss_hot's filter on the tt ring it stored a neighbour
of the settled band at N = 11 and 14 from the slow end and at N = 15 from the fast end and from 0 V.
The RTL at tt stored the settled band in every case of the two logic bench cases, because its
counts fall on other phases, so the band alone is a weak check at tt.

The band choice can only be as good as its count, so vctrl must move a count by less than a quarter
of one count when the first window opens: 2.1 mV at tt (band 4 at vpre) and 1.8 mV at 4.3 /V.

Fix: `rr_seq` sets a search's first band only after hold, or en, has tied vctrl to vpre for
`PRESET_CYCLES` = 384 reference cycles (6 µs, 5.1 time constants at ss_hot). The first window then
opens about 436 cycles (6.8 µs) after hold. Later trials and the later searches of a calibration keep
hold, so they do not wait again, and STATUS.cal_busy is set for the wait. A band hop to a valid table
entry does not search, and `SETTLE_CYCLES` is unchanged. The model's hop figures were therefore the
same before and after (`band_hop_relock_us` 1.76 µs, `hop_settle_us` 0.87 µs, model bench at tt).

| vctrl − vpre at the first window (model) | tt | ss_hot | ff_cold |
|---|---|---|---|
| relock from either window end | ±0.06 mV | ±0.31 mV | ±0.01 mV |
| power-up from 0 V | −0.16 mV | −0.80 mV | −0.02 mV |

A search now takes 10.4 to 11.9 µs from hold, in place of 4.4 to 5.9 µs, and a calibration from en
5 µs longer, because the bias generator's 1 µs falls within the 6 µs. In the logic bench at tt a hop
to a ratio with no table entry locked 12.7 µs after its RATIO write, in place of 6.7 µs, and a
relock 14.1 µs after its write, in place of 8.1 µs. After calibration every entry is valid, so a
band hop does not search. The other figures of that run are given in `rtl/README.md`.
