# loop: two runs in place of the full acquisition at ss_hot and ff_cold

The loop bench (`python3 -m benches.loop`, a command bench with every block as a cell) reads the
corner. At tt it runs benches/loop.sp and benches/loop_post.py as before: band search at vpre,
release from vpre, acquisition until the phase has settled, and 21 reference cycles, of which the
last 20 are judged (row lock_typical). At ss_hot and ff_cold a full acquisition takes 34 to 43
minutes, over the 30 minutes a corner above which the specification allows two runs in its place
(Specification, section 1, the paragraph on CI; review item R10). The bench then makes the two
runs below, and every figure is named by its run.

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
3. A probe of 30 ns from this start finds the first fdiv edge and the delay of the reference path.
   Nothing in the judged run differs from the probe before the reference's first edge, which is
   placed 250 ps after that fdiv edge, so the loop starts with fdiv 250 ps ahead.

From 1 us after the reference's first edge, the judged run checks the phase every four reference
cycles by the rule of the tt run, then runs 21 more cycles. benches/loop_post.py (`--preset`)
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

RESULTS

## Run time

CPUTIME
