# win: the window comparators and their figures

## Design

Each flag comes from a five-transistor amplifier followed by a negative-edge TSPC register clocked
by ref (`analog/win.sch`, 28 devices for both flags). The amplifier's PMOS pair has its bulk on vdd
and runs from a tail whose gate sits on vwlo. Its NMOS mirror is unequal (1:2), so the pair balances
where one input carries twice the other's current. That puts the threshold a fixed offset inside
the window, set by the pair's I/gm (weak to moderate inversion). near_lo has vctrl on the diode side
and vwlo on the output side, and is set while vctrl < vwlo + offset. near_hi has vwhi on the diode
side and vctrl on the output side, and is set while vctrl > vwhi - offset. Both thresholds follow
the ladder's taps, so they move with vdd as the window does.

The pair runs at a constant current and never switches, so the reference clock puts almost no
charge on vctrl (row `win_kick`). A clocked latch on vctrl was tried first and failed on this
(win-kickback.md).

| device | size (W/L, um) | reason |
|---|---|---|
| tail (MLT, MHT) | 1/4 | 2 to 5 uA from vwlo (from the supply power), enough to keep the amplifier's lag in the bench's sweep near 3 mV |
| pair (MLA, MLB, MHA, MHB) | 8/1, bulk on vdd | weak inversion, 0.8 mV sigma each; the body effect lifts the source so the output reaches the register's threshold at ss_hot |
| mirror (MLC, MHC : MLD, MHD) | 1/4 : 2/4 | the 1:2 ratio sets the offset; long for matching |
| register first stage (F1, F2 : F3) | 0.3/0.13 : 0.3/1 | the long PMOS lowers its threshold into the amplifier's swing at ss_hot |
| register, other stages (F4 to F9) | 0.3/0.13 N, 0.5/0.13 P | minimum drive for a 20 fF route and a flop input |

## Output timing

A flag changes within 1.2 ns of ref's fall (`valid_ns`, worst at ss_hot) and is driven until ref's
rise. While ref is high it is held on its node (20 fF of route and the logic's flop). The logic
takes it at ref's rise, 6.6 ns or more after it settled, through rr_seq's two-flop synchroniser, and
acts on four samples in a row.

## Margin

Temperature drift moves vctrl by far less than a millivolt over the logic's response (four samples
and a band search of a few microseconds): 25 % over 165 °C at 3.8 /V is about 0.36 mV/°C (an
estimate). The margin from a window end therefore only has to cover the comparator's own spread. The random offset is about 2.6 mV sigma (an estimate from the kit's
mismatch coefficients: pair 0.8 mV each, mirror 1.9 and 1.4 mV). Eight mismatch samples at tt (win
bench, `signoff sim signoff/rollingrate.toml win --corner tt --samples 8` on the tree of 49be235 with
`samples = 8` added to the two threshold rows for that run only) gave 0.9 mV sigma for near_lo
(40.3 to 42.9 mV) and 2.5 mV for near_hi (34.5 to 40.4 mV). vctrl's ripple at the lock point
is under 1 mV (D13). Rows `win_lo_threshold` and `win_hi_threshold` hold each threshold between 15
and 60 mV from its end at every corner. The lower bound leaves about four sigma and the ripple
inside the window, and the upper bound keeps about four sigma and the ripple away from the model's
nearest lock point.

| corner | nearest lock point above vwlo | near_lo sets at | nearest lock point below vwhi | near_hi sets at |
|---|---|---|---|---|
| tt | 75.5 mV (N = 8) | 41.6 mV | 132 mV (N = 12) | 37.2 mV |
| ss_hot | 118 mV (N = 10) | 46.8 mV | 111 mV (N = 8) | 43.0 mV |
| ff_cold | 93 mV (N = 12) | 40.4 mV | 104.5 mV (N = 8) | 34.5 mV |

Lock points are `vlock_n*_v` of the model bench (CI run of 6afd09a), less the corner's vwlo or from
its vwhi. Thresholds are from the win bench below. A locked loop therefore sets neither flag, with
34 mV or more to spare, and a loop that drifts towards an end is flagged with 34 mV or more of the
window left.

## Results

win bench (`benches/win.sp`), schematic, `signoff sim signoff/rollingrate.toml win --corner tt`,
then `--corner ss_hot,ff_cold`, at commit 9a8f1ab. vctrl is stepped by 1 mV a reference cycle.

| figure | tt | ss_hot | ff_cold | row |
|---|---|---|---|---|
| lo_threshold_mv (set, above vwlo) | 41.59 | 46.78 | 40.38 | 15 to 60 |
| hi_threshold_mv (set, below vwhi) | 37.20 | 43.03 | 34.49 | 15 to 60 |
| lo_hyst_mv | 3.69 | 4.71 | 2.69 | |
| hi_hyst_mv | 4.70 | 5.71 | 3.69 | |
| lo_band_mv, hi_band_mv (chatter) | 0, 0 | 0, 0 | 0, 0 | |
| valid_ns | 0.29 | 1.17 | 0.18 | |
| power_uw (both comparators) | 8.83 | 5.88 | 13.96 | at most 100 |
| kick_fc | 0.070 | 0.081 | 0.031 | at most 1 |

The hysteresis is the amplifier's lag behind a sweep of 1 mV a cycle (64 mV/us), not a designed
one (win-lag.md). Under thermal drift the threshold lies between the set and clear values, so the
rows read the set value, which is the nearer to the window's end.

## Step cost in the loop

win adds 28 PSP devices to the loop deck (about 418 before). The loop bench's tt deck as it starts
(`signoff sim signoff/rollingrate.toml loop --corner tt` at 9a8f1ab, stopped once the transistor deck
had started), cut to a 60 ns transient at 20 ps, was run with and without win (the pll_top of
3925c39) side by side on the shared machine, three times:

| pair | with win | without win | ratio |
|---|---|---|---|
| first | 50.2 s for 3093 points, 16.2 ms a step | 44.2 s for 3092 points, 14.3 ms a step | 1.14 |
| second | 73.7 s for 3093 points, 23.8 ms a step | 68.3 s for 3092 points, 22.1 ms a step | 1.08 |
| third | 84.9 s for 3093 points, 27.4 ms a step | 82.9 s for 3092 points, 26.8 ms a step | 1.02 |

The mean ratio is 1.08, and the device count alone predicts 1.07 (446 against 418). The spread
between the pairs comes from the machine's load, which changed from pair to pair. Both decks take
the same time points, so win adds cost to each step and none to the step count.
