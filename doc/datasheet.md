# rollingrate datasheet

rollingrate is a per-tile clock PLL in IHP SG13G2 1.2 V core devices: an integer-N charge-pump loop
with fref = 64 MHz and fout = N·fref for N = 8..15 (512–960 MHz), from 1.14 to 1.26 V and −40 to
125 °C. Every figure below comes from the schematic netlists with their estimated wire loads
(`cparasitic`), because nothing is drawn or extracted yet. Unless a row says otherwise, a figure
comes from the sign-off run of commit f82c242 that `.ci/run` made on a clean clone on
2026-12-20 (`signoff run signoff/rollingrate.toml`, called "the CI run" below). Each figure names
its bench and says whether it is a transistor simulation of the schematic, a figure of the fitted
model, or an estimate.

## Macro pins (`analog/pll_top`)

| pin | dir | function |
|---|---|---|
| vdd, vss | supply | 1.14–1.26 V |
| ref | in | 64 MHz reference (CMOS) |
| en | in | 1: bias, ring and converter on; 0: all off, clock gate cleared |
| hold | in | 1: vctrl tied to vpre (filter preset) and both PFD flip-flops held in reset |
| band2..0 | in | oscillator band (0 slowest, 7 fastest) |
| p2..0 | in | divider ratio N = 8 + p; change only just after an fdiv edge |
| clk_en | in | output clock gate enable (any domain: retimed inside d2s) |
| fdiv | out | divided clock (rises once every N output cycles), to the logic |
| clk_out3..0 | out | four sg13g2_buf_16 outputs (rated for 0.5 pF each) |

The safe state out of reset is en = 0, hold = 1, clk_en = 0. The divider has no reset, so the
first two fdiv edges after en must be ignored.

## Loop

The loop values are the ones that the model bench measured in the CI run by simulating each block
at the corner (an AC run of `lf`, operating points of `cp` with `bias`, a transient of `pfd` driving
`cp` through kit inverters). The lock point at 960 MHz comes from the jitter bench's own ring
transients in the same run.

| quantity | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| Icp at vpre | 25.2 µA | 16.5 µA | 43.9 µA | model (fit) |
| Icp at the N = 15 lock point | 23.4 µA | 15.8 µA | 43.7 µA | jitter |
| R | 1.93 kΩ | 2.16 kΩ | 1.73 kΩ | model (fit) |
| C1, C2 | 139.9, 7.24 pF | 153.9, 7.97 pF | 126.0, 6.52 pF | model (fit) |
| PFD reset pulse with the pump as load | 198 ps | 245 ps | 157 ps | model (fit) |
| bias tracking lag | 0.48 ns | 0.71 ns | 0.40 ns | model (fit) |
| N = 15: band, lock vctrl, Kvco | 3, 0.405 V, 3.68 GHz/V | 5, 0.377 V, 3.60 GHz/V | 1, 0.411 V, 3.16 GHz/V | jitter |

The filter is rppd and cap_cmim, both capacitors returned to VDD: C1 is 232 and C2 is 12 units of
20 × 20 µm (97,600 µm² of MIM, `analog/lf.sch`). The control window runs from 0.20·VDD (fast end) to
0.45·VDD, with vpre = 0.325·VDD in the middle (`analog/window.spice`).

## Specification rows (CI run, schematic)

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| band chosen by the bench's own band search (fout at vpre) | | 3 (1014 MHz) | 5 (985 MHz) | 1 (961 MHz) | loop |
| lock_typical, lock_corners (locked) | 1 | 1 | 1 | 1 | loop |
| lock after hold release / settled | | 0.88 / 1.22 µs | 1.08 / 1.69 µs | 0.72 / 0.82 µs | loop |
| first three fdiv periods after release | N = 15 | 15, 15, 15 | 15, 15, 15 | 15, 15, 15 | loop |
| spur_dbc | ≤ −32 (stretch −35) | −70.3 | −89.8 | −71.9 | loop |
| tie_pp_ps | ≤ 20 | 5.3 | 2.5 | 4.9 | loop |
| static_phase_ps | ≤ 150 | 37.7 | 57.2 | 26.9 | loop |
| of it, PFD input skew / pump up-minus-dn width skew | | −42.0 / 4.3 ps | −60.4 / 3.2 ps | −24.8 / −2.1 ps | loop |
| vctrl_ripple_mv (D13) | | 0.39 | 0.31 | 0.43 | loop |
| power_mw | ≤ 14 (tt) | 6.65 | 5.68 | 8.21 | loop |
| time steps, run time, cost of a step | | 94,223, 2156 s, 20.3 ms | 119,590, 2583 s, 19.7 ms | 72,474, 2042 s, 23.5 ms | loop |
| fmin_mhz, highest of the 6 supply and temperature conditions | ≤ 512 | 289.6 | 194.9 | 425.7 | osc |
| fmax_mhz, lowest of the 6 | ≥ 960 | 2310.5 | 1795.0 | 3001.5 | osc |
| overlap_min_pct, lowest of the 6 | ≥ 10 | 64.4 | 85.2 | 49.1 | osc |
| bw_min_mhz / bw_max_mhz over N = 8..15 | 1.5 / 5 | 2.64 / 3.11 | 1.99 / 2.36 | 3.69 / 4.44 | model |
| peaking_max_db | ≤ 3 | 1.87 | 1.96 | 1.76 | model |
| hop_settle_us, slowest same-band hop | ≤ 3 | 0.89 | 1.09 | 0.72 | model |
| band_hop_relock_us (stretch) | ≤ 8 | 1.76 | 1.76 | 1.76 | model |
| offset_ps, 30 mismatch seeds (tt only) | ≤ 150 | 11.4 to 85.4 | | | pump |
| up/dn match at vwlo, vwhi, worst seed (D1) | ≤ 10 % | 8.7 % | | | pump |
| replica swing error at the window ends, worst seed (D1) | ≤ 5 % | 0.67 % | | | pump |
| Icp at vpre over the 30 seeds | | 19.2 to 30.5 µA | | | pump |
| drift_mv with hold = 1 (D3) | ≤ 5 | 0.0021 | 0.104 | 0.072 | hold |
| miscounts at 1.2 × the ring's highest frequency (D12) | 0 | 0 at 3150 MHz | 0 at 2221 MHz | 0 at 4657 MHz | divck |
| shortest gated-clock pulse, % of period (D6) | ≥ 45 | 48.97 | 48.82 | 48.82 | gate |
| duty at clk_out0 | 45–55 % | 50.9 | 51.1 | 51.1 | gate |

The model's bandwidth spreads by at most 1.20:1 over N within a corner, because the pump's current
follows the ring's tail current (D5), and by 2.2:1 over the corners, where Icp at vpre moves from
16.5 to 43.9 µA. The model's s-domain cross-check reads 3 to 6 % narrower than its modulation
measure, the pump's sampling lag (D9). band_hop_relock_us is the lock detector's least time
(settle plus two windows), because the loop acquires inside its first two windows.

## Random jitter (estimate)

The jitter bench estimates the random jitter at 960 MHz from the ring's impulse sensitivity
functions (36 charge kicks in one transient at the lock point), the ring's device noise from .noise
at 16 instants of the cycle, and the pump's, the filter resistor's and the bias generator's noise at
the lock point, all shaped by the model's closed loop at N = 15 and integrated from 10 kHz to
32 MHz (`doc/notes/jitter-estimate.md`). ngspice has no periodic noise analysis, so every figure in
this table is an estimate, from the CI run.

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| rj_ps_rms (total) | ≤ 12 ps | 10.8 | **16.1** (missed) | 6.8 |
| ring share | | 9.9 | 15.1 | 6.3 |
| bias generator share | | 2.6 | 3.4 | 1.6 |
| filter resistor share | | 3.2 | 4.5 | 1.9 |
| pump share | | 0.7 | 0.9 | 0.5 |
| ring, free-running, at 1 MHz offset | | −87.3 dBc/Hz | −85.3 dBc/Hz | −89.2 dBc/Hz |
| bias generator, referred to vctrl through the ring's frequency, 32 MHz / 1 MHz | | 2.9 / 4.7 nV/√Hz | 3.7 / 5.0 nV/√Hz | 2.3 / 4.6 nV/√Hz |

The row is missed at ss_hot. After the redesign of the bias generator, the pump current and the
filter, the ring's own noise sets the figure at every corner. `doc/plots/phase_noise.png` shows the
output phase noise by source at tt (`make phase-noise`).

## Bias generator

The `bias_noise` bench refers the noise at vbn to vctrl through vbn's own gain from vctrl, the
measure of the architecture's budget. Its figures come from `signoff sim signoff/rollingrate.toml
bias_noise` runs of the committed bench on 2026-12-20 (the bench has no row, so the CI run does not
run it).

| figure | budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| white noise (32 MHz) | ≤ 8 nV/√Hz | 6.2 | **9.0** | 4.6 |
| noise at 1 MHz | ≤ 20 nV/√Hz | 15.2 | 18.4 | 13.3 |
| power in the lock region / at vwlo | ≤ 3 mW | 1.66 / 2.27 mW | 1.13 / 1.51 mW | 2.64 / **3.58** mW |
| tracking bandwidth | ≥ 10 × the loop's | 138 MHz | 50 MHz | 272 MHz |

The jitter bench refers the same noise through the ring's frequency, where vbp follows vctrl and part
of vbn's noise cancels, and reads it two to three times lower (previous section).

## What was run and what was not

Run in the CI run, at tt, ss_hot and ff_cold: the osc bench at 18 supply and temperature conditions
a corner, the loop bench (band search, lock from the preset, 20 judged cycles), the model bench with
its block fits, the jitter bench, the hold, divck and gate benches, the pump bench over 30 mismatch
seeds at tt, and the two planted faults (`cp_tail_mismatch`, caught by pump_offset, and
`lf_c1_small`, C1 drawn at C2's size, caught by peaking).

Not run: anything extracted (nothing is drawn), the logic, the firmware and the agreement of the
model with the transistor loop (none is built yet), and the crossings of slow against fast corners.
The jitter figures are estimates from impulse sensitivity and .noise, never from a noisy transient,
and leave out the noise of the converter, the divider and the buffers. The bias_noise bench ran only
as `signoff sim` on the committed bench. The block powers of the architecture's budget are not
measured one by one by a committed bench, except the pump's (109 to 166 µW over the 30 seeds at tt, pump bench) and the bias
generator's (bias_noise bench).

## Known limits

- The jitter row is missed at ss_hot (16.1 ps rms against 12, estimate). The ring's own noise now
  sets the figure, and the ring has not been redesigned for noise yet.
- The bias generator's white noise is 9.0 nV/√Hz at ss_hot against its 8 nV/√Hz budget, and it
  draws 3.58 mW at the window's fast end at ff_cold against 3 mW.
- A loop corner takes 34 to 43 minutes on a shared 8-core machine (20.3 to 23.5 ms a step), and the
  whole sign-off misses its run-time budget (`doc/notes/run-time-budget.md`).
- The bands are far wider than the plan's 1.35:1 (overlaps 49 to 252 %), as margin for extraction.
