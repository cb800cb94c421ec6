# Run time of the sign-off

The sign-off (`signoff run signoff/rollingrate.toml`) must stay within 200 CPU-minutes, summed over
its runs, and within 45 minutes on 8 cores, so that CI ends within 120 minutes on a 2-core machine.
On that slower machine the committed tree before this change took about 280 CPU-minutes (loop 150,
divck 48, osc 26, faults 32, hold 12) and one loop step cost 25.6 ms, against 16.4 ms here.

## Measured runs

Each run below is one `signoff sim signoff/rollingrate.toml BENCH --corner CORNER` of the committed
benches on the schematic netlists, made on this machine while other jobs shared it. In these runs
the loop deck's first transient (10 ns at 5 ps) read 15.4 to 21.9 ms a step. On the quiet machine
the same deck would read about 13.3 ms (0.81 of 16.4 ms, doc/notes/loop-step-cost.md), and on the
slower machine about 20.7 ms (0.81 of 25.6 ms), so the minutes measured here stand in for the slower
machine as they are.

| bench | corner | time steps | CPU-minutes | note |
|---|---|---|---|---|
| loop | tt | about 114,000 (estimate) | over 50 (stopped by the time-out near its end) | band 3, settled 1.63 us after release |
| loop | ss_hot | 95,885 | 43.6 | band 5, settled 1.25 us after release |
| loop | ff_cold | 96,385 | 48.0 | band 1, settled 1.19 us after release |
| divck | tt, ss_hot, ff_cold | about 28,000 each | 23.8 (all three) | one run through N = 8..15 |
| osc | tt (6 conditions) | 4,100 to 4,900 a condition | 5.9 (all six) | one condition aborted, see doc/notes/osc-d2s-timestep.md |
| gate, hold | tt | | 1.75 (both) | |

A loop corner spends about 45 s on the step-cost transient, 7 minutes on band search (three to four
transients of 117 ns at 40 ps, each from its own operating point) and the rest on the final
transient, which holds about 4,000 steps before release, 55,000 to 80,000 while the phase settles and
16,400 for the 21 judged cycles.

## Estimate of the whole sign-off

The rows below count the slower machine's CPU-minutes. Measured rows are taken as they stand;
the others are estimates, scaled from the figures above by the devices that this change removed.

| part | CPU-minutes | basis |
|---|---|---|
| loop, three corners | 145 | measured (tt estimated at 53) |
| divck, three corners | 24 | measured |
| osc, 18 conditions | 18 | measured at tt, times three |
| faults (pump rerun, osc rerun of band_overlap) | 24 | estimate: the osc rerun as osc, the pump rerun 6 |
| hold, gate, pump | 11 | hold and gate measured at tt, times three; pump 6, unchanged |
| model fit, jitter (still to come) | 45 | the architecture's estimates (15 and 30) |
| total | 267 | |

The estimate misses the 200 CPU-minute budget by about 67, and the loop alone takes 145. A loop
corner also takes 44 to 53 minutes, above the 45 minutes that the whole run may take on 8 cores.
The cut in step cost (19 %) is far from the half that this budget assumed, and the rest of each
loop run is needed: band search, the acquisition from the preset, the settling that the TIE row
needs, and 20 judged cycles.

The specification's two-run provision is therefore proposed for ss_hot and ff_cold, as review item
R10 describes: the settling run on the model, fitted at that corner, and on transistors at least
1 us of settling plus 20 judged cycles from a start with every ring, divider and gate node preset,
void unless the first three fdiv periods equal N (the loop bench prints them). That transistor run
holds about 67,000 steps and needs no band search, about 25 minutes a corner against 44 to 48, which
saves about 40 CPU-minutes. The full acquisition stays at tt (lock_typical). Even then the estimate
stays near 225 CPU-minutes, so a further cut in the deck's step cost (the divider, 127 devices) is
still needed.

## The CI run

The sign-off run that `.ci/run` made on a clean clone of commit f82c242 on 2026-12-20, with the
redesigned bias generator, pump and filter and the model and jitter benches in it, took 48.9 minutes
and 215.5 CPU-minutes on 8 cores (GNU time over `signoff run`), and `.ci/run` 3177 s in all. Both
miss the budget. The loop took 113 CPU-minutes: 2156 s at tt (94,223 steps, 20.3 ms a step),
2583 s at ss_hot (119,590 steps, 19.7 ms, settled only 1.69 us after release) and 2042 s at ff_cold
(72,474 steps, 23.5 ms). The model bench took 3.0 to 3.3 CPU-minutes a corner and the jitter bench
about 4.5 plus its own model fit. The two planted faults took 218 s of wall time. On a 2-core machine
the same run would need at least 108 minutes (its CPU-minutes over two cores), which with the
tests and the installs leaves only a few minutes of the 120 that CI has, so the cuts named above are
needed before more benches join.

## Two runs at ss_hot and ff_cold

The loop bench now makes the specification's two runs at ss_hot and ff_cold (note "two runs in
place of the full acquisition at ss_hot and ff_cold") and keeps the full acquisition at tt. Each
figure below is from `signoff sim signoff/rollingrate.toml loop` on the committed bench, made on
this machine under the load of other jobs.

| corner | before (CI run of 2026-12-20) | now | run |
|---|---|---|---|
| tt | 35.9 CPU-minutes, 94,223 steps | 41.5, 94,223 steps at 23.4 ms | `--corner tt -j 1`, full acquisition as before |
| ss_hot | 43.1 | 28.9 (fit 2.1, state run 1.0, deck 25.7); 27.4 | `--corner ss_hot,ff_cold -j 1`; the same with `-j 2` |
| ff_cold | 34.0 | 31.4 (fit 2.2, state run 0.8, deck 28.4); 30.4 | the same runs |

The tt run chose the same band (3) and took the same number of steps as the CI run, and its rows
agree with the CI run's to the digits printed (TIE 5.3 ps, static phase 37.7 ps, spur −70.3 dBc,
6.65 mW), so the bench's change from a deck to a command left tt as it was. Counted at the CI run's
step costs (an estimate), the loop now takes about 92 CPU-minutes against 113, and the whole
sign-off about 195 against 215.5, just inside the 200 CPU-minute budget. The loop's longest corner
is now tt (36 minutes in the CI run against 43 at ss_hot), so the 48.9 minutes on 8 cores should
fall by about 7. The saving is about half of the 40 CPU-minutes estimated above: the judged run
holds about 69,000 steps as estimated, but each corner also spends about 3 CPU-minutes on the fit
and the state run, and at ff_cold the full acquisition settled within 0.82 us, shorter than the
1 us that the two runs must hold. A lower step cost of the deck (the divider's 127 devices) remains
the cut that would give the budget a margin.

## The CI run with the ring of four copies

The sign-off run that `.ci/run` made on a clean clone of commit 6afd09a on 2026-12-21, with the
two runs at ss_hot and ff_cold, the lean divider and the ring of four copies, took 53.0 minutes and
226.3 CPU-minutes on 8 cores, and `.ci/run` 3436 s in all: worse than the 48.9 minutes and
215.5 CPU-minutes of the run before, and over the budget. The two runs took 30.4 CPU-minutes at
ss_hot and 29.8 at ff_cold. The full acquisition at tt took 2725 s (103,802 steps at 23.5 ms,
settled 1.33 us after release), against 2156 s (94,223 steps at 20.3 ms) before, and now sets the
wall time alone. The ring's four copies hold the deck's device count but raised its cost of a step
by about 15 %, which also reaches every other transient bench, and the loop at tt settled later.
The remaining cuts are the step cost itself and the settling of the full acquisition at tt.

## Cuts without a change of design

The CI run above missed the budget by 26 CPU-minutes and 8 minutes. Its runs were timed from their
folders: the loop took about 110 CPU-minutes, osc 22, pump 21 (and as much again in the planted
fault cp_tail_mismatch, which reruns its 30 samples), divck 18, the model bench 12 (and 10 in the
fault lf_c1_small), jitter 17, hold 5 and gate 2. The sign-off spends 48 minutes on the specification's
benches and then 5 on the faults, and the loop at tt, which set the 48 minutes, started 2.4 minutes
late, after the first osc conditions. Four cuts leave every circuit and every judged window as it
was.

| cut | measured | run |
|---|---|---|
| At tt the band comes from the model's band search, fitted at the corner as in the two runs, and the transistor deck starts at vpre in that band. Band search is calibration, which the specification gives to the model; the transistor search chose the same band 3 and cost 388 s for four transients, the fit 1.5 CPU-minutes. The step-cost transient (10 ns at 5 ps) goes, and hold is released after two reference cycles in place of five. | 35.4 CPU-minutes for the whole bench at tt (45.4 in the CI run); 104,597 steps at 19.5 ms; settled 1.69 us after release; TIE 1.9 ps, static phase 46.6 ps, spur −72.5 dBc, 9.98 mW | `signoff sim ... loop --corner tt` on f978b69 without the save list |
| The loop decks save only the eight vectors that their control sections and loop.dat read. ngspice otherwise keeps every node and branch of the deck at every step, which costs memory traffic in every device evaluation. | the same 60 ns of the tt deck, side by side: 73.3 s with every vector, 63.0 s with eight (−14 %), identical waveforms | scratch copies of the loop deck |
| divck's second part (the divider driven by a sine) takes the ring and the bias out of the circuit by `.if` on the parameter that `reset` re-reads; before, they stayed in the matrix, powered down behind 1 GΩ, and cost 40 % of every step. | 3.65 minutes at tt (6.1 in the CI run); every period as before | `signoff sim ... divck --corner tt` |
| pump and osc go straight to gmin stepping for their operating points (`.option noopiter`): plain Newton fails on every one of them, and 4 of the pump's and 17 of each osc condition's operating points paid for the failed attempt. | pump 28.0 s a sample against 32.7 s; osc 62.5 s a condition against 66.7 s; the figures of the two runs identical | scratch copies of one sample and one condition |

Other options were tried and dropped. A loop deck with `.option bypass=1`, `reltol=2e-3`, `vntol=1e-5`
or looser `abstol` and `chgtol` took 4.2 Newton iterations a step as before, within 4 %, so the
tolerances are left at ngspice's defaults; `method=gear` took 14 % more steps. A save list in the
osc deck gained nothing (its transients are short).

The sign-off run that `.ci/run` made on a clean clone of 64e9c80 on 2026-12-21, with these cuts,
took 56.3 minutes and 225.8 CPU-minutes on 8 cores (`.ci/run` 3564 s). That run is not a measure of
the cuts: it shared the machine with three other jobs (logic testbenches in Icarus and the window
comparators' and the divider's benches in ngspice, up to one core each) and, for its first 20
minutes, with a loop run at ss_hot. The loop's decks read 25.6, 26.2 and 28.4 ms a step at tt, ss_hot
and ff_cold (wall time over steps), against 19.5 and 18.8 ms in the quiet runs of the table above,
and its transistor runs got about 73 % of a core each in the first half. Every figure came out as in
the run before it, with the same time steps at ss_hot and ff_cold (77,937 and 68,195), except the
loop at tt, which now starts from vpre in the model's band (spur −72.5 dBc, TIE 1.9 ps, static phase
46.6 ps, 9.98 mW), and five of the 30 pump offsets, which moved by at most 0.004 ps because their
operating points now come from gmin stepping alone.

## The CI run with the logic, win and divhop

The sign-off run that `.ci/run` made on a clean clone of 819b513 on 2026-12-21, on a quiet machine,
took 49.5 minutes and 245.1 CPU-minutes on 8 cores (`.ci/run` 3267 s). It holds the cuts above and,
new since the run of 6afd09a, the logic bench with its planted fault, the win and divhop benches, and
win's 28 devices in every loop deck (8 % more a step). Summed over their runs' durations, the
benches that both runs hold took 185 minutes against 202, and the loop at tt took 39.6 minutes from
its start against 45.4 (98,231 steps at 23.3 ms, settled 1.57 us after release). The new benches
took win 14, divhop 13, logic 3 and its fault 3. The specification's benches ended after 41.5
minutes and the three faults after another 8.0, the pump's 30 seeds last.

Both budgets are still missed, after four recorded attempts, and the row stays on the pending
list. Halving the step needs a deck of about 220 PSP devices, against 446 today.

## The CI run with the agree bench

The sign-off run that `.ci/run` made on a clean clone of ceb9c92 on 2026-12-21, on a quiet machine,
took 58.3 minutes and 345.4 CPU-minutes on 8 cores (`.ci/run` 3751 s). New since the run of 819b513
is the agree bench at three corners, which runs the whole transistor deck through a phase step and
a ratio step (`model/README.md`, section "Agreement with the transistors").

| corner | agree: edges, time steps, deck time, cost of a step | agree CPU-minutes | loop CPU-minutes |
|---|---|---|---|
| tt | 97 (1.52 us), 81,003, 2011 s, 24.8 ms | 35.9 | 37.5 |
| ss_hot | 122 (1.91 us), 100,983, 2277 s, 22.6 ms | 40.1 | 29.6 |
| ff_cold | 75 (1.17 us), 63,500, 1637 s, 25.8 ms | 29.8 | 28.8 |

Each agree corner holds the fit (about 2 CPU-minutes), the ring at three points of its band, a held
run and a level run of the deck (about 1.5 CPU-minutes together), and the judged transient, which
runs only until the model's responses have stayed within 5 % of each step for four cycles. The
signoff command started the three agree corners about 7 minutes in, after the loop's, and the
specification's benches ended after 49.8 minutes with ss_hot's agree run. The three faults then
took 8.5 minutes. Every other figure of the run equals the run of 819b513's to the digits printed,
the loop's included, after the loop decks began to share `benches/loop/macro.sp`. `.ci/run` ended
within the 75 minutes it may take on 8 cores, with 12.5 minutes to spare. Both budgets of R2 stay
missed; the firmware and the extraction are still to come.

The firmware bench, built since, took 125 s and 2.9 CPU-minutes on its own at tt, 1.9 of them in
its fit of the model (`signoff sim` on 96a5498).

The four logic bench cases of F1 and F2 (`command_status` and `ref_absent_start` at pclk 50 and
200 MHz) added 39 s of simulation (the run's cocotb log), about 0.7 CPU-minutes. Alone at tt the logic bench then took 315 s and 6.0
CPU-minutes and the firmware bench 105 s and 2.6 (`signoff sim` on ad1f987).

## The CI run with the flow, the firmware and the drawn vco

The sign-off run that `.ci/run` made on a clean clone of a7faa78 on 2026-12-22, on a quiet machine,
took 53.9 minutes and 367.0 CPU-minutes on 8 cores (`.ci/run` 3426 s) and ended in SIGNOFF PASS.
New since the run of b5595b3 are the flow bench (about 11 minutes on two cores), the firmware bench
(about 2.5 minutes), four logic cases, and the standby bench split in two: the macro at en = 0 runs
34 reference cycles, and the released copy of the blocks on vctrl runs on its own as the release
bench. That split saved more than the new benches cost. The drawn vco's own sign-off
(`signoff run signoff/vco.toml`, about 3 minutes) ran beside it. The plain decks were started after
every command bench, whatever their order in the configuration, so the release bench's three runs
began about 38 minutes in and the faults (411 s) followed them. An earlier CI run of 44c21c2 that
shared the machine with a helper's simulations for its first 45 minutes stopped the flow bench at
its 20-minute time-out, which is now 45 minutes.


## The CI run with the vco's extraction

The sign-off run that `.ci/run` made on a clean clone of 2dc576b on 2026-12-22, on a quiet machine,
took 37.1 minutes and 229.9 CPU-minutes on 8 cores (`.ci/run` 2381 s) and ended in SIGNOFF PASS.
The drawn vco's extraction, its fingers merged (`doc/notes/vco-extraction-models.md`), now stands
in every bench that holds the vco in place of the ring's and the bias generator's schematics. The
loop and agree decks read 11.9 to 13.5 ms a step against 21.1 to 25.8 ms in the CI runs of
ceb9c92 and a7faa78, with about the same number of steps:

| corner | loop: steps, deck time, cost of a step | agree: steps, deck time, cost of a step |
|---|---|---|
| tt | 82,503, 1065 s, 12.9 ms | 78,776, 1034 s, 13.1 ms |
| ss_hot | 78,226, 997 s, 12.5 ms | 98,903, 1179 s, 11.9 ms |
| ff_cold | 68,912, 917 s, 13.0 ms | 61,948, 837 s, 13.5 ms |

The loop took 49.1 CPU-minutes over its three corners and the agree bench 53.6, against about 100
each before, and the specification's benches ended after 30.7 minutes (1843 s), the faults after
another 6.4. The cause of the cheaper step was not measured apart. The merged extraction has about
as many MOS instances as the schematic it replaces (124) and no `cparasitic` subcircuits on the
ring's nodes. A `signoff sim` of the loop at tt on the extraction, with four other single-core runs
beside it, read 10.0 ms a step (2026-12-22). The wall time is now within its 45 minutes; the CPU-minutes still miss the 200.

## The CI runs with every leaf drawn

With every analog leaf's extraction in the benches, the sign-off of the clean clone of b6afaef took
38.8 minutes and 238.2 CPU-minutes, and that of efd7768 44.8 minutes and 272.9 CPU-minutes
(`.ci/run` 41.8 and 47.9 minutes). The drawn leaves' own sign-offs ran beside both. Between the
two, the logic's near-tie recount added about a minute to the logic bench, and the transistor decks
took about the same number of steps at a higher cost a step:

| corner | loop at b6afaef: steps, cost of a step | loop at efd7768 | agree at b6afaef | agree at efd7768 |
|---|---|---|---|---|
| tt | 89,144, 13.9 ms | 92,568, 15.7 ms | 78,873, 13.3 ms | 78,941, 15.5 ms |
| ss_hot | 86,152, 13.4 ms | 82,991, 14.7 ms | 98,967, 12.5 ms | 98,961, 14.6 ms |
| ff_cold | 71,457, 14.8 ms | 71,408, 16.0 ms | 62,005, 14.2 ms | 61,960, 16.2 ms |

The netlists of these decks differ only in d2s's extraction, redrawn with the same devices and a
little less wiring, so the rise of 8 to 17 % in the cost of a step is most likely the host's. It was
not measured apart. The loop and agree benches took 60.2 and 65.2
CPU-minutes over their three corners at efd7768. The wall time stays within its 45 minutes by
12 s, and the CPU-minutes miss the 200. The CI run of de9f4d4, whose changes since efd7768 are the
model bench's fit file, a study script and documents, took 39.9 minutes and 243.6 CPU-minutes
(`.ci/run` 42.9 minutes), which shows how far the host alone moves these figures.
