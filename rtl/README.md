# rr_ctrl, the logic of rollingrate

`rr_ctrl` starts the macro, chooses its band, closes and watches the loop, and changes the ratio
at the divider's load edge. It runs on three clocks: the reference (`ref_clk`, 64 MHz) for the
sequence, the divided output (`fdiv`) for the watchdog and the ratio launch, and the bus clock
(`pclk`) for the registers. Every block is synthesisable SystemVerilog in a file of its own, and the
search and lock timing is kept in `rr_timing.svh`, which the model reads as well.

The reference input is named `ref_clk` because `ref` is a keyword of SystemVerilog. It is the
macro's `ref`.

## Blocks

| module | clock | function |
|---|---|---|
| `rr_ctrl` | all | top level: resets, instances, the macro's `en`, `hold` and `clk_en` |
| `rr_regs` | pclk | bus registers, the ratio and command requests, sticky flags, interrupt |
| `rr_table` | pclk, ref | eight band entries, one for each ratio, and their copy for the sequencer |
| `rr_seq` | ref | the sequence from power-up to lock, hops, loss of lock, near-edge, errors |
| `rr_band` | ref | the band register and band search, a trial restarted after a reference gap |
| `rr_lock` | ref | lock and loss-of-lock detection from fdiv counts |
| `rr_count` | fdiv, ref | Gray count of fdiv rises, captured on ref's falling edge |
| `rr_hop` | ref, fdiv | ratio hand-over to the fdiv domain, launched at fdiv's falling edge |
| `rr_watchdog` | fdiv, ref | fdiv edges without a reference edge: the search gap and error, holdover |
| `rr_sync`, `rr_sync_fall` | any | two-flop synchronisers on the rising and on the falling edge |
| `rr_reset` | any | reset synchroniser |

## Ports

| port | direction | width | clock | description |
|---|---|---|---|---|
| `pclk` | in | 1 | | bus clock, 50 to 200 MHz |
| `presetn` | in | 1 | async | reset, active low |
| `psel`, `penable`, `pwrite` | in | 1 | pclk | APB-style access |
| `paddr` | in | 6 | pclk | byte address |
| `pwdata` | in | 32 | pclk | write data |
| `prdata` | out | 32 | pclk | read data, 0 when not selected for a read |
| `pready` | out | 1 | | always 1 (no wait states) |
| `irq` | out | 1 | pclk | any of STATUS.lol, cal_err, ref_lost |
| `ref_clk` | in | 1 | | reference clock, the macro's `ref` |
| `fdiv` | in | 1 | | divided output from the divider |
| `near_lo`, `near_hi` | in | 1 | ref | window comparators, latched on ref |
| `en` | out | 1 | ref and pclk | powers the macro |
| `hold` | out | 1 | ref, fdiv or pclk | ties vctrl to vpre and clears the PFD |
| `band` | out | 3 | ref | band code of the ring |
| `p` | out | 3 | fdiv fall | divider ratio, N = 8 + p |
| `clk_en` | out | 1 | ref or fdiv | enable of the output clock gate, retimed in `d2s` |
| `locked` | out | 1 | ref | lock confirmed and the gate open |

Out of reset the outputs are in the safe state: `en = 0`, `hold = 1`, `clk_en = 0`, `band = 0`,
`p = 0`, `locked = 0`, `irq = 0`.

## Clocks and resets

`presetn` is asserted asynchronously in every domain and released through a reset synchroniser on
each domain's own clock. The fdiv domain is also held in reset while the `en` pin is low. Its synchroniser
releases it on the second fdiv edge after `en`, so the domain acts from the third edge. The TSPC
divider has no reset and its first one or two periods after `en` can be short, so they are never
counted.

`pclk` may run at any frequency from 50 to 200 MHz, the range the logic bench drives, and has no
phase relation to the reference. The count that reports an absent reference is set for this range.

Every crossing is a two-flop synchroniser on a level, a toggle, a Gray count or data held stable
until the crossing is acknowledged.

| from | to | signals | scheme |
|---|---|---|---|
| pclk | ref | CTRL.en | two flops; rises again only after the sequencer's `en` has been seen low in pclk |
| pclk | ref | calibrate and relock toggles | two flops; sent once the sequencer's `en` is seen high and its echo of the last toggle has returned |
| pclk | ref | ratio and its request toggle | held in pclk until the request is taken, the taken toggle back through two flops; the request passes one flop more than the ratio |
| pclk | ref | band table, 32 bits | two flops a bit; an entry is written ahead of the request that uses it |
| pclk | macro | CTRL.en to `en` and `hold` | gates the sequencer's levels, so `en = 0` reaches the pins with ref stopped |
| ref | pclk | locked, cal_busy, near_edge, the sequencer's `en`, ratio open, command open; loss-of-lock, search-error and gap toggles; the reference's beat; echoes of calibrate, relock and the ratio request | two flops |
| ref | pclk | band | two flops, taken when two samples agree |
| ref | pclk | band search result | held in ref, request toggle through two flops; read from the ref side until the echo returns one flop after the entries |
| ref | fdiv | ratio for the launch | held in ref, request toggle through two flops on fdiv's fall, acknowledge back through two flops; a later load waits in ref |
| ref | fdiv | searching, loop closed, gate open | two flops |
| ref | fdiv | reference edges | 8-bit Gray count through two flops |
| fdiv | ref | fdiv rises | 10-bit Gray count captured on ref's fall, retimed at the rise |
| fdiv | ref | reference gap in search | toggle through two flops |
| fdiv | ref, pclk | search error, reference missing, holdover | two flops |

## Sequence

With CTRL.en written to 1, the sequencer raises `en` and waits 64 reference cycles (1 µs) for the
bias generator. It then loads the ratio into the divider and either sets the band from the table,
when the entry for the ratio is valid, or runs band search. Band search writes its result into the
table, and it counts only once vctrl has settled at vpre (see below). The loop is held at vpre for
`SETTLE_CYCLES` in the chosen band and released at the rising edge of ref after the (S + 1)th fall
from the band's change, as in the model. The lock detector
starts its first window at the fall before the release. After `LOCK_WINDOWS` good windows in a row
the sequencer opens the gate and STATUS.locked is set.

A ratio request is taken while the loop is acquiring or locked (or at once while off or failed, where
it only sets the ratio for the next start). A request that arrives during a search, a settling or a
hop waits until the loop is acquiring again. When the table puts the new ratio in the current band,
the divider alone changes. The lock detector is masked until the launch has been acknowledged, then
it starts afresh, and the gate stays open throughout. When the table names another band, or has no
valid entry, the gate closes, the loop is held after 8 reference cycles, and the sequence continues
as at start-up with the new ratio.

Loss of lock, a watchdog trip or an acquisition that does not lock within 80 windows (40 µs) sets
STATUS.lol, closes the gate, holds the loop after 8 cycles and runs band search again at the current
ratio. A second failed acquisition in a row ends in the error state with STATUS.cal_err set.

CTRL.relock runs band search at the current ratio from any state, also out of the error state.
CTRL.calibrate runs band search at every ratio from 8 to 15, filling the table, and then locks at
the current ratio, in the band its last search has just found. Both are taken while `en = 1` and
may be written together with CTRL.en. The bus holds them until the sequencer has raised `en`, so
neither meets it still off, and a write with en = 0 drops them.

STATUS.cal_busy is set, and STATUS.locked cleared, at the edge of the write that carries either
command, as hop_busy is at a RATIO write. The bit stays set while the command waits in the bus
domain, while its toggle is in flight and from the sequencer's take until the loop has locked or
the sequencer has entered its error state. The sequencer keeps a command open over that span, also
through the gate's closing before the search, where its own cal_busy is still clear. The bus
decides from the command's own toggle and echo, never from a level that may date from before the
write. The echo and the open level can cross a cycle apart, so the cycle after the echo changes
counts as busy. With ref stopped the sequencer cannot end a command, so the watchdog's search error
ends it from pclk. CTRL.en = 0 drops the command and clears the bit.

Writing CTRL.en = 0 lowers `en` and raises `hold` at once from pclk, also with ref stopped, and
resets the fdiv domain. The sequencer returns to the safe state when it next sees ref. CTRL.en
written back to 1 reaches the sequencer only after it has gone off, so it sees every en = 0,
however short. The table and the sticky flags are kept.

### Band search

`rr_band` owns the band register. For each candidate it sets the band and counts fdiv rises
between two captures on ref's falling edge. The first capture is the fall `SETTLE_CYCLES` cycles
after the band changed (the (S + 1)th fall), the second is `WINDOW_CYCLES` falls later. The count is
judged 12 cycles after the second capture and the next candidate is set then. One candidate takes
S + W + 14 = 94 cycles.

The choice is the model's. Bands 4, then 2 or 6, then the odd band are tried, and a trial whose count
does not exceed W becomes the choice. If no trial does, band 0 is counted. The chosen band is then
compared with the next one up (always the last trial that failed), and the one whose count is nearer
W is taken, the lower one on a tie. This is the upper band exactly when the two counts sum to less
than 2 W.

Each count is one fdiv edge either side of its true value, depending on where the window falls in
fdiv's period. When the sum lies within `TIE_COUNTS` = 1 of 2 W, the comparison could therefore go
either way, and both bands are counted again, the lower first, over `FINE_CYCLES` = 384 cycles
(twelve windows) and their sum is compared with 2 × 384. That choice can differ from the one made on
the true frequencies only when their sum lies within 1/6 of a count of 2 W. A sum outside the zone
already decides as the true frequencies would. A search takes three or four counts (4.4 to 5.9 µs),
and 13.9 µs more at a near tie (`doc/notes/logic-band-tie.md`).

With hold = 1, vctrl returns to vpre with a time constant of 0.71 to 1.17 µs over the corners
(model), and a count taken on a moving vctrl can store a wrong band. The first band is therefore set
only after hold, or en, has tied vctrl to vpre for `PRESET_CYCLES` = 384 cycles, 5.1 time constants
at ss_hot, and its window opens 6.8 µs after hold. A search started from a window end or from a
filter at 0 V then counts with vctrl within 1 mV of vpre (model, three corners). Later trials and
the later searches of a calibration keep hold and do not wait again, so a search takes 10.4 to
11.9 µs from hold (24.3 to 25.8 µs at a near tie) and a calibration 5 µs more than before.
STATUS.cal_busy is set for the wait. A hop to a valid table entry does not search and does not wait
(`doc/notes/logic-search-preset.md`).

A count below `COUNT_FLOOR` ends the search in its error at once. A stopped ring or a failing
divider therefore never reads as a slow band.

A reference gap inflates the count of the window it falls in. The watchdog reports a gap of 8 fdiv
edges during a search (its short trip), and the trial under way starts again from its settling in
the same band, with STATUS.ref_lost set. The 12 cycles before a count is judged cover the report,
which can come up to three fdiv edges after ref is back and then crosses to ref. In search fdiv
stays below 4 fref (the fastest band at N = 8), so the short trip never fires on a running
reference.

### Lock detection

`rr_count` keeps a Gray count of fdiv rises in the fdiv domain. It is captured on ref's falling
edge, half a period away from the coincident rising edges of a locked loop, and retimed at the next
rising edge. A window is `WINDOW_CYCLES` reference cycles, and a window is good when its count is
within `LOCK_TOLERANCE` of W. Lock is confirmed after `LOCK_WINDOWS` good windows in a row. A bad
window after lock is a loss of lock. While the detector is masked (a same-band hop), no window is
judged and lock is cleared. Lock counts as settled for the near-edge rule after four further good
windows.

### Ratio launch (R11)

The divider reads p0 at fdiv's fall, p1 at fdiv's rise and p2 two output cycles before the next
rise. `rr_hop` therefore launches `p` on fdiv's falling edge, just after cell 1 has read p0, so every
cell reads the new ratio within the same division cycle. The period that follows the launch is the
old ratio and every later period the new one, with no period of a third value. The ratio is held in
the ref domain from the request until the launch is acknowledged. A load that meets a launch still
in flight (fdiv stalled or slow) waits in the ref domain and goes out after the acknowledge, and
the sequencer's hop lasts until it has.

### Near-edge (S1)

`near_lo` and `near_hi` are acted on only after a settled lock, when either has been seen on four
reference cycles in a row. The sequencer then closes the gate and runs band search at the current
ratio. If the search returns the band the loop was in, the loop relocks there, STATUS.near_edge is
set, and no new search starts until lock is lost, the ratio changes or relock is written. If it
returns another band, the loop relocks in that band and the rule applies afresh. A tile whose ratio
sits close to a window end therefore keeps its clock.

### Holdover and the reference watchdog (S2, D7)

`rr_watchdog` runs whenever `en = 1`. It counts fdiv edges since the last reference edge it saw,
through an 8-bit Gray count of reference edges, which aliases only at fdiv = fref/256, far below
the count floor. At fdiv = fref/2 and fref/4 it sees every reference edge.

| condition | action |
|---|---|
| band search, 8 fdiv edges without a reference edge | gap: the trial restarts, STATUS.ref_lost set |
| band search, 256 fdiv edges without a reference edge | search error: STATUS.cal_err and ref_lost set, cal_busy cleared, from pclk while ref is stopped |
| loop closed, 8 fdiv edges without a reference edge | holdover: `clk_en` falls from the fdiv domain, `hold` rises three fdiv edges later, STATUS.ref_lost set, STATUS.locked cleared |
| any state, 256 fdiv edges without a reference edge | STATUS.ref_lost set, STATUS.locked cleared |

The gate closes before hold is asserted, so the tile never sees the clock of a loop running down.
The sequencer, clocked by the stopped reference, cannot do this itself. When the reference returns,
the sequencer treats the trip as a loss of lock, and the watchdog releases hold and the gate only
after the sequencer has closed the gate and held the loop itself. The gate reopens only after a new
lock.

`clk_en` is the AND of the watchdog's flip-flop (fdiv) and the sequencer's gate (ref). It opens
from fdiv once the sequencer's enable has crossed, and closes from whichever domain acts first: ref
for searches and hops, where fdiv may have stopped with a dead ring, fdiv in holdover. `d2s` retimes
it through two flip-flops on its own clock, cleared by `en = 0`, before the kit's clock-gating cell
(S3).

### Absent reference

The watchdog counts fdiv edges, which a macro that is off never makes, and with no reference the
sequencer never raises `en`. The bus domain therefore watches the reference as well. Bit 3 of the
watchdog's count of reference edges, the beat, changes every 8 reference cycles (125 ns) and
reaches pclk through `rr_sync`. While CTRL.en = 1, every change of the beat restarts a pclk
counter, and a count of 64 sets STATUS.ref_lost and clears STATUS.locked. `irq` rises one cycle
after the flag.

| case | STATUS.ref_lost set | `irq` |
|---|---|---|
| no reference since reset, CTRL.en written | 64 pclk cycles after the write's edge | 65 cycles after it |
| reference stopped with CTRL.en = 1 | at most 68 pclk cycles after the last reference edge | one cycle later |

The flag is set once for each stop and cleared by writing 1, as the other sticky flags are.
Writing CTRL.en = 0 stops the counter.

The count of 64 holds for every `pclk` from 50 to 200 MHz. At 200 MHz a level of the beat lasts at
most 26 pclk cycles, the synchroniser's uncertainty included, so a running 64 MHz reference never
reaches the count, which it would only above about 500 MHz. At 50 MHz, the slowest `pclk`, each
level lasts six cycles and none is missed, and the flag comes 1.28 µs after the CTRL.en write.

### Ratio requests (S4)

RATIO is a request with an acknowledge. A write stores the ratio in the bus domain and marks it
pending. A pending ratio is sent to ref, with a request toggle, only while no request is in flight,
and a request stays in flight until the sequencer has taken it and its taken toggle has come back.
The ratio that crosses therefore never changes under the sequencer, and a write during a flight
waits for its end. Writes closer together than a flight are merged, so only the last one is sent.

The sequencer keeps a taken ratio open until the loop has locked at it. STATUS.hop_busy is set at
the edge of every RATIO write and stays set while a ratio is pending, in flight or open, so it falls
only at lock on the last ratio written, and STATUS.locked is clear all that time. The sequencer
closes a ratio at once while the macro is off or in the error state. The taken toggle and the open
level may cross in different cycles, so hop_busy also holds for the cycle after the taken toggle
has changed. RATIO reads the last ratio written.

## Registers

Addresses are byte addresses. Unlisted addresses read 0 and ignore writes. Every register resets to 0.

| address | register | bits | field | access | description |
|---|---|---|---|---|---|
| 0x00 | CTRL | 0 | en | RW | powers the macro and starts the sequence; 0 lowers `en` at once |
| | | 1 | calibrate | W | writing 1 with en = 1 runs band search at every ratio; reads 0 |
| | | 2 | relock | W | writing 1 with en = 1 runs band search at the current ratio; reads 0 |
| 0x04 | RATIO | 2:0 | ratio | RW | N − 8; every write requests a hop; reads the last ratio written |
| 0x08 | STATUS | 0 | locked | RO | lock confirmed at the current ratio |
| | | 1 | lol | W1C | sticky: loss of lock or a failed acquisition |
| | | 2 | cal_busy | RO | band search or calibration running, or a calibrate or relock from its write until lock or error |
| | | 3 | cal_err | W1C | sticky: band search failed (count floor, no reference, divider not loading, two failed acquisitions) |
| | | 4 | ref_lost | W1C | sticky: the watchdog saw no reference edge, a reference gap restarted a search trial, or no reference for 64 pclk cycles with en = 1 |
| | | 5 | near_edge | RO | locked near a window end with no better band |
| | | 6 | hop_busy | RO | from a RATIO write until lock at the last ratio written |
| 0x0c | BAND | 2:0 | band | RO | band code in use |
| 0x20 + 4k | TABLE[k] | 2:0 | band | RW | band for N = 8 + k |
| | | 3 | valid | RW | entry in use; set by band search |

A sticky flag set in the same cycle as a write of 1 to clear it stays set. A table entry written by
the bus in the cycle that a search result arrives for the same entry takes the search result.

## Timing

| value | cycles | time at 64 MHz | set in |
|---|---|---|---|
| `SETTLE_CYCLES` | 48 | 0.75 µs | `rr_timing.svh` |
| `WINDOW_CYCLES` | 32 | 0.5 µs | `rr_timing.svh` |
| `COUNT_FLOOR` | 4 counts | | `rr_timing.svh` |
| `LOCK_WINDOWS` | 2 windows | 1 µs | `rr_timing.svh` |
| `LOCK_TOLERANCE` | ±1 count | | `rr_timing.svh` |
| bias start-up | 64 | 1 µs | `rr_seq` |
| vctrl held at vpre before a search's first band, from hold or en | 384 | 6 µs | `rr_seq` |
| gate closed before hold | 8 | 125 ns | `rr_seq` |
| divider load, same-band hop limit | 64 | 1 µs | `rr_seq` |
| count judged after the window | 12 | 188 ns | `rr_band` |
| acquisition limit | 2560 | 40 µs | `rr_seq` |
| near-edge samples | 4 | | `rr_seq` |
| settled lock | 4 windows after lock | 2 µs | `rr_lock` |
| watchdog in search | 256 fdiv edges | | `rr_watchdog` |
| watchdog trip, gap in search | 8 fdiv edges | | `rr_watchdog` |
| no reference with CTRL.en = 1 | 64 pclk cycles | 1.28 µs at 50 MHz pclk | `rr_regs` |

`rr_timing.svh` holds one `localparam int NAME = VALUE;` a line, which `model/timing.py` parses.
Other values are kept in the module that uses them.

## Verification

`make rtl-test` runs every unit testbench in Icarus, the reset test, Verilator's lint and a Yosys
synthesis. Each testbench prints its failures and ends with a non-zero exit on any.

| testbench | covers |
|---|---|
| `tests/logic/rr_lock_tb.sv` | fdiv within ±300 ps of ref for 10,000 cycles (every window counts W, no loss of lock); N ± 2 at N = 8..15 never locks; W ± 1 locks and W ± 2 does not; loss of lock within two windows; no loss while masked and lock afresh after the mask |
| `tests/logic/rr_band_tb.sv` | the choice in seven known cases and in twenty cases with fdiv periods scattered by ±30 % (against the model's rule on the testbench's own counts); each count against the fdiv rises between the falls S and S + W; a stopped ring and a count under the floor end in error, a count at the floor does not; a gap reported in a window repeats that trial and keeps the choice |
| `tests/logic/rr_hop_tb.sv` | `p` changes only just after fdiv falls; every adjacent hop in both directions through a divider that reads its bits as the cells do gives the old period, then the new one only; a load issued while a launch is in flight goes out after its acknowledge; the same divider shows the six wrong-way hops of a launch at fdiv's rise |
| `tests/logic/rr_watchdog_tb.sv` | silent in search at fdiv = fref/2, fref/4, 4·fref and (but for the gap) 8·fref, and when locked with fdiv within ±300 ps; one gap reported 8 to 14 fdiv edges and the search error 256 to 262 fdiv edges after the last reference edge; in holdover the gate closes before hold and stays closed until the sequencer takes over |
| `tests/logic/rr_ctrl_tb.sv` | power-up to lock with a behavioural loop; S1 with a held near-edge flag; S4 at the write's edge and lock only after fresh windows; cal_busy set and locked cleared at a calibrate write's edge; a same-band hop with the gate open; a band hop with a search; ref stopped while locked; ref stopped in search with STATUS read while stopped; a dead ring; calibrate; throughout, the gate is never open while held and the band never changes under an open gate |
| `tests/logic/reset_tb.sv` | every output bit 0 or 1 during and after reset, with all inputs driven, pclk and ref running and every register read |

At commit dcee3c2 every testbench passed with no failure (`make rtl-test`, RTL simulation). The
watchdog reported the gap 12 fdiv edges and the search error 261 fdiv edges after the last
reference edge, and in holdover the gate closed at the 12th fdiv edge and hold rose at the 15th.
Verilator's `--lint-only -Wall` gave no warning. Yosys (`read_slang`, `synth -top rr_ctrl`) gave
2012 generic cells, 460 of them flip-flops. The reset test gave `reset_unknown_outputs = 0` (logic bench, `signoff sim` at tt).

The `logic` bench (`python3 -m benches.logic`, run by `signoff sim signoff/rollingrate.toml logic`)
has two parts. The first is the reset test, which prints `reset_unknown_outputs` for the
specification's row `logic_reset`. The second runs `rr_ctrl` in Icarus under cocotb, closed around the
edge-by-edge model (`benches/logic/cases.py`). The model's loop makes every reference and fdiv edge
and takes `en`, `hold`, `band` and `p` from the logic as they change, and each divider cell reads its
own bit of `p` at its own edge. The bench drives the bus on a 50 MHz `pclk` (200 MHz in three cases) that is
asynchronous to the reference, stops the reference or holds the fdiv pin where a case asks for it,
and sets `near_lo` and `near_hi` at each
falling edge of ref from the model's vctrl. Until the window comparators exist on transistors, a
flag is raised while vctrl lies within 10 % of the window from its end (`NEAR_SHARE` in
`benches/logic/macro.py`).

The model is fitted in the same run at tt, every block from its own simulation, one ngspice at a
time. The drift case also needs -40 °C and 125 °C. signoff gives the bench the tt header only, so
these are run from a copy of it with its temperature line changed, and only the ring is fitted
there (every band at vpre and the curves of the bands the case uses), the other blocks being taken
from tt.

| case | what must happen |
|---|---|
| `calibrate` | power-up with CTRL.calibrate: every table entry valid with a band whose lock point lies in the window, lock at N = 8, output within 0.1 % of 8·fref |
| `hops` | the 14 adjacent hops 8 → 15 → 8: after each, STATUS.locked with hop_busy clear, and 2 µs later the output within 0.1 % of N'·fref over 64 reference cycles (`hops_checked`) |
| `gate_pulses` | over `calibrate`'s and `hops`' band searches and hops, no gated pulse under 45 % of the period (D6) and `hold` never asserted with the gate open |
| `refstop_search` | the reference stopped 1 µs into band search: STATUS.cal_err and ref_lost set and cal_busy cleared (`refstop_failed` = 1) |
| `holdover` | the reference stopped while locked: the gate closed before `hold` (S2), then lock again when the reference returns |
| `status_ref_stopped` | with the reference stopped, STATUS reads ref_lost set and locked clear, `irq` is set and lol clears by the bus (D7) |
| `dead_ring` | a ring that does not run: cal_err from the count floor with ref_lost clear, and the gate never opens |
| `ratio_write` | the STATUS read right after a RATIO write shows locked clear and hop_busy set; lock is confirmed nearer the new ratio than the old (S4) |
| `lock_detector` | fdiv placed within ±300 ps of every reference rise for 10,000 cycles with `locked` high throughout, then fdiv at fref/2 and fref/4 for 1,000 cycles each with ref_lost clear (D8) |
| `drift` | the table built on the -40 °C ring, which then warms to 125 °C over 20 µs while locked: lock at N with vctrl in the window, and any search reported in STATUS or the table; then a fresh start at 125 °C from the table's entry locks with vctrl in the window (D4) |
| `near_edge` | N = 8 on a ring whose bands all run faster by one factor, so that band 0, the slowest, locks in the near zone: one search returns band 0, near_edge is set and no further search follows (S1) |
| `ratio_pairs` | after calibrate, eight pairs of RATIO writes back to back at pclk 50 MHz, the first write taken by the bus at each eighth of a reference period after a reference rise: every STATUS read shows hop_busy until lock, lock comes with `p` and RATIO at the last ratio written, and 2 µs later the output is within 0.1 % of N·fref (V1) |
| `ratio_pairs_fast` | the same at pclk 200 MHz, where both writes fall within one reference period (V1) |
| `ratio_during_hop` | a band hop 14 → 8 and a write of 10 while the loop settles at vpre: hop_busy set right after the write and until lock, lock at 10 (V1) |
| `stale_entry` | TABLE[7] valid with a neighbour of the model's band for N = 15 whose lock point lies in the window, then calibrate at N = 15: the new entry differs from the stale one, and the loop locks in the new entry's band with STATUS.lol clear (V2) |
| `en_ref_stopped` | locked at N = 10, ref stopped, CTRL.en = 0: `en` 0, `hold` 1, `clk_en` and `locked` 0; then en and calibrate written together with ref still stopped, ref back: lock with every table entry valid (V3) |
| `ref_gap_search` | N = 15 from power-up, ref stopped for 100 fdiv edges in the window of the search's second trial: STATUS.ref_lost set, cal_err clear, and the band stored is the model's (V4) |
| `fdiv_stall_hop` | locked at N = 10, a band hop to 13 with the fdiv pin held from the hold that precedes its launch, a same-band write of 14 taken while it is held, and fdiv running again 1 µs later: lock at 14 as for `ratio_pairs` (V5) |
| `relock_window_ends` | at N = 9 to 15, a band hop to the ratio with no table entry, then CTRL.relock with the loop's vctrl and C1 at vwlo and again at vwhi: at the first window of each search vctrl within a quarter count of vpre (2.1 mV at tt), the band stored and used is the model's settled search's, and 2 µs after lock the output is within 0.1 % of N·fref |
| `discharged_start` | at N = 9 to 15, CTRL.en = 0, then a start with the filter at 0 V and no table entry: the same checks |
| `command_status` | locked at N = 12, then CTRL.calibrate, and CTRL.relock seven times, each written at one eighth of a reference period after a reference rise (at odd eighths the same write twice, back to back), at pclk 50 MHz, with STATUS read back to back for 2 µs and every 0.25 µs after that: every read before lock shows cal_busy set and locked clear, a search has run when lock is shown, the band is the model's, after the calibration every entry is valid, and 2 µs later the output is within 0.1 % of 12·fref |
| `command_status_fast` | the same at pclk 200 MHz |
| `ref_absent_start` | no reference from reset, RATIO and CTRL.en written back to back at pclk 50 MHz: `irq` within 65 pclk cycles of the CTRL.en write with STATUS.ref_lost set and locked clear, ref_lost and `irq` cleared by a write of 1, then the reference starts: lock at N = 10, and 20 µs later no flag and `irq` low |
| `ref_absent_start_fast` | the same at pclk 200 MHz |

The gated clock is the model's output gated by `clk_en` as `d2s` retimes it. Two flip-flops on the
output clock delay the enable, so the gate opens between one and two output cycles after `clk_en`
rises and closes at most two cycles after it falls. The kit's clock-gating cell passes whole
pulses, and the converter's duty is taken as 50 %, so each pulse in an open span is half of the
model's output period at that moment. It is judged against the period of N·fref, where N is the
higher of the old and the new ratio from a RATIO change until lock is confirmed again.

The bench prints `failures` (the cases that failed, each named on stderr), `hops_checked` and
`refstop_failed`, which are the figures of the rows `logic_failures`, `logic_hops` and
`logic_refstop`. A build that fails, a simulation that stops or a case that does not run ends the
bench with an error. Each case has a limit in simulated time, so a hang fails the case.

At commit dcee3c2 every case passed at tt (`signoff sim`, RTL with the model at tt parameters):
`failures` = 0, `hops_checked` = 14 and `refstop_failed` = 1. Lock was confirmed at most 2.2 µs
after each RATIO write, and 2 µs later the output was within 0.13 ppm of N'·fref. The shortest gated
pulse was 47.9 % of the period. In holdover the gate closed 203 ns and `hold` rose 263 ns after the
last reference edge. The warming tile kept band 1 at N = 8 without a search, since vctrl moved only
from 0.61 to 0.79 of the window, and a fresh start at 125 °C locked at 0.79. The near-edge case
needed a ring 2.52 times faster than the tt ring to put band 0 in the near zone at N = 8. In
`stale_entry` the search found band 3 for N = 15 over a stale band 4, and the loop locked in band 3.
In `ref_gap_search` the gap fell in the trial of band 2 and band 3 was stored, as the model's
search gives. The bench took 200 s and 3.9 CPU-minutes, 2.6 of them in the fits and 1.3
in the cases.

At commit d798e05 every case passed at tt again (`signoff sim`, RTL with the model at tt parameters),
with `failures` = 0, `hops_checked` = 14 and `refstop_failed` = 1. In `relock_window_ends` and
`discharged_start` vctrl was at most 0.16 mV from vpre when the first window of a search opened, and
every search stored the model's band. Lock was confirmed at most 14.1 µs after a relock write,
12.7 µs after the RATIO write of a hop with a search and 14.0 µs after a start with the filter at 0 V,
and 46.7 µs after the RATIO write in `calibrate`. The same cases on the RTL of 7a8674c, run with the
CI run's tt fit, gave 44.4 mV at the first window and 8.1, 6.7, 9.2 and 41.9 µs. The bench took
312 s and 5.8 CPU-minutes, 3.0 of them in the fits and 2.8 in the cases. Yosys gave 2046 generic
cells, 469 of them flip-flops, and every unit testbench passed (`make rtl-test`).

At commit ad1f987 every case passed at tt (`signoff sim`, RTL with the model at tt parameters), with
`failures` = 0, `hops_checked` = 14 and `refstop_failed` = 1 as before. In `command_status` and
`command_status_fast` every STATUS read after a command's write showed cal_busy set and locked
clear until the read that showed its lock, at most 46.7 µs after the write (the calibration). In
`ref_absent_start` and `ref_absent_start_fast` `irq` rose 65 pclk cycles after the CTRL.en write at
both rates, and no flag was set in the 20 µs after lock once the reference ran. The four cases fail
on the RTL of 8fdf9f6, run with the same fit. The first read after a write showed the old lock
(0x01), at 50 MHz after two writes back to back it read 0x00, and no `irq` came within 260 pclk
cycles. The bench took 315 s and 6.0 CPU-minutes, 2.9 of them in the fits and 3.1 in the cases.
Yosys gave 2125 generic cells, 485 of them flip-flops, and every unit testbench passed
(`make rtl-test`).
