# loop: two runs in place of the full acquisition at ss_hot and ff_cold

The loop bench (`python3 -m benches.loop`, a command bench with every block as a cell) reads the
corner. At tt it makes run 1 below for the band, then runs benches/loop.sp and
benches/loop_post.py: the transistor loop held at vpre in that band, released after two reference
cycles, acquisition until the phase has settled, and 21 reference cycles, of which the last 20 are
judged (row lock_typical). Band search itself is calibration, which the specification gives to the
model. The tt deck used to make its own band search on transistors (four transients of
7.5 reference cycles, about 6.5 minutes), which chose the same band 3 as the model.

At ss_hot and ff_cold a full acquisition takes 34 to 43 minutes, over the 30 minutes a corner above
which the specification allows two runs in its place (Specification, section 1, the paragraph on
CI; review item R10). The bench then makes the two runs below, and every figure is named by its run.

## Run 1: the model's settling run

The bench fits the model at the corner from its own block simulations (`model.fit` for the bands of
N = 15, one simulation at a time) and runs the product's sequence on it with `model.pll.acquire`:
band search at vpre, `SETTLE_CYCLES` in the chosen band, release from vpre and 6 us of acquisition.

| figure | meaning |
|---|---|
| `model_band` | the band that band search chose |
| `model_vlock_v`, `model_vc1_v` | vctrl before the reference edge, averaged over the last 20 cycles, and the voltage on C1 at the end |
| `model_lock_us` | from release to the lock detector's lock |
| `model_settle_us` | from release until the ref-to-fdiv phase stays within 10 ps of its mean over the last 20 cycles |
| `model_freq_settle_us` | from release until the frequency, averaged over each reference cycle, stays within 0.1 % of N·fref |
| `model_phase_ps` | the model's static phase (the converter's delay is left out) |
| `model_fit_cpu_min`, `model_cpu_min` | CPU time of the fit's simulations and of the model |

## Run 2: the transistor loop started in lock

benches/loop/preset.sp holds the whole transistor deck of benches/loop.sp with the band code of
run 1 and hold low. Its start is preset in three steps.

1. A state run of the same deck with hold asserted (45 ns at 20 ps, in ngspice's pipe mode) gives
   the voltage of every node of the ring, the converter with its clock gate and the divider (154
   nodes) a quarter output cycle after the first ckd edge that follows fdiv's second high time.
2. The judged deck's `.ic` lines are these values, vctrl and C1's node at `model_vlock_v` and
   `model_vc1_v`, and both PFD flops precharged and not set. The operating point with them presets
   every node (note "the transistor run started in lock miscounted its first fdiv period").
3. A probe of 32 ns from this start finds the first fdiv edge and the delay of the reference path.
   Nothing in the judged run differs from the probe before the reference's first edge, which is
   placed 250 ps after that fdiv edge, so the loop starts with fdiv 250 ps ahead.

The judged run checks the phase every four reference cycles by the rule of the tt run, from one
cycle past 1 us after the reference's first edge, so that the 20 judged cycles begin at least 1 us
after it, and once settled runs 21 more cycles. benches/loop_post.py (`--preset`)
judges the last 20 cycles as at tt, with times counted from the start of the run, and adds two
figures of the start.

| figure | meaning |
|---|---|
| `start_phase_ps` | first fdiv edge less the first reference edge |
| `correction_mv` | step of vctrl across the first comparison, each side averaged over one output cycle |
| `fdiv_period_1..3` | output cycles in each of the first three fdiv periods |
| `state_capture_ns`, `state_nodes` | capture time and node count of the state run |
| `probe_fdiv_ns`, `probe_ref_path_ps` | the probe's first fdiv edge and the reference path's delay |

The run is void, and the bench fails, unless the first three fdiv periods equal N and
`correction_mv` has the sign opposite to `start_phase_ps` (fdiv early must raise vctrl). The loop
rows (locked, TIE, spur, static phase) are read from this run as at tt. Power is a row at tt only.

## Figures

The two-run columns come from one run of `signoff sim signoff/rollingrate.toml loop --corner
ss_hot,ff_cold -j 1` on the committed bench (the corners one after the other, schematic netlists,
on a machine shared with other jobs). The full-acquisition columns are the CI run of 2026-12-20 on
the same blocks, from benches/loop.sp.

| figure | ss_hot, two runs | ss_hot, full (CI) | ff_cold, two runs | ff_cold, full (CI) |
|---|---|---|---|---|
| band (model's search / transistors' search) | 5 | 5 | 1 | 1 |
| `model_vlock_v`, `model_vc1_v` (model) | 0.3773, 0.3773 | | 0.4110, 0.4110 | |
| `model_lock_us`, `model_settle_us` (model) | 0.99, 1.36 | | 0.99, 0.94 | |
| `model_phase_ps` (model) | 2.5 | | 0.2 | |
| `start_phase_ps` | −250.0 | | −250.0 | |
| `correction_mv` | +0.335 | | +1.154 | |
| `fdiv_period_1..3` | 15, 15, 15 | 15, 15, 15 | 15, 15, 15 | 15, 15, 15 |
| settled by the deck's rule | 0.98 us after the first reference edge | 1.69 us after release | 0.98 us after the first reference edge | 0.82 us after release |
| `locked` | 1 | 1 | 1 | 1 |
| `tie_pp_ps` | 2.96 | 2.5 | 4.62 | 4.9 |
| `spur_dbc` | −81.9 | −89.8 | −80.6 | −71.9 |
| `static_phase_ps` | 55.3 | 57.2 | 20.8 | 26.9 |
| `vctrl_ripple_mv` | 0.33 | 0.31 | 0.51 | 0.43 |
| time steps (two runs: probe and judged run; full: final transient) | 69,216 | 119,590 | 69,883 | 72,474 |

The model's band is the one that the transistors' own band search chose at both corners. It placed
vctrl so well that the first fdiv period at ss_hot was within 1 ps of the reference period. The
phase error then decayed from −250 ps to the loop's own static offset, and the deck's rule found it
settled at its first check, 1 us after the first reference edge, at both corners. Every loop row is
met with the margins of the full acquisition.

## Run time

CPU-minutes of one corner from the same runs (`cpu_min`: the bench's own CPU time and that of
every simulation it waited for), against the CI run's full acquisition.

| corner | full acquisition (CI) | two runs | fit | state run | deck (probe and judged run) |
|---|---|---|---|---|---|
| ss_hot | 43.1 (2583 s, 19.7 ms a step) | 28.9 | 2.1 | 1.0 | 25.7 (1541 s, 22.3 ms a step) |
| ff_cold | 34.0 (2042 s, 23.5 ms a step) | 31.4 | 2.2 | 0.8 | 28.4 (1703 s, 24.4 ms a step) |

A second run of the committed bench with the two corners side by side (`signoff sim
signoff/rollingrate.toml loop --corner ss_hot,ff_cold -j 2`) printed every figure above to the same
digits and took 27.4 and 30.4 CPU-minutes (27.5 and 30.5 minutes of wall time). The machine was
loaded by other jobs during all of these runs. At the CI run's step costs they would
take about 25.8 and 30.3 CPU-minutes (estimate), a saving of about 17 at ss_hot and 4 at ff_cold,
where the full acquisition settles within 0.82 us and so needs fewer steps than the 1 us of
settling that the two runs must hold. The judged run cannot be shortened further: R10 asks for
1 us of settling and 20 judged cycles, and the step stays at 20 ps.
