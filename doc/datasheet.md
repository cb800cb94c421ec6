# rollingrate — datasheet (first cut: schematic, transistors, before layout)

Per-tile clock PLL, IHP SG13G2 1.2 V core devices. Integer-N charge pump, fref = 64 MHz,
fout = N·fref, N = 8..15 (512–960 MHz), 1.14–1.26 V, −40..125 °C. All figures below are from the
schematic netlists with their estimated wire loads (`cparasitic`); nothing is drawn or extracted
yet. Unless a row says otherwise, a figure comes from the sign-off run of the committed tree
(`signoff run signoff/rollingrate.toml`, run by `.ci/run` on a clean clone on 2026-12-20, the
"CI run" below), whose table is written to `build/signoff/rollingrate/spec/table.md`.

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

Safe state out of reset: en = 0, hold = 1, clk_en = 0. The divider has no reset: ignore the first
two fdiv edges after en.

## Loop

| quantity | value | from |
|---|---|---|
| Icp | 7.7 µA at tt lock (6.1–9.8 µA over 30 mismatch seeds at vpre) | CI run, pump bench (icp_ua) |
| R, C1, C2 | 6.0 kΩ rppd, 54.9 pF + 5.43 pF cap_cmim (C2 = C1/10.1), both to VDD | `analog/lf.sch` |
| MIM area | 40,000 µm² (C1 36,400, C2 3,600) | `analog/lf.sch` |
| PFD reset pulse | 219 / 273 / 174 ps (tt / ss_hot / ff_cold) | pfd helper's scratch deck, 20 fF loads |
| control window | vctrl from 0.20·VDD (fast end) to 0.45·VDD; vpre = 0.325·VDD | `analog/window.spice` |
| lock point at 960 MHz, tt | band 3, vctrl ≈ 0.405 V, Kvco ≈ −3.7 GHz/V (d ln f/dV ≈ −3.8 /V) | vco helper's scratch deck |
| bandwidth / peaking (behavioural) | 2.0 / 2.8 / 3.8 MHz and 2.3 / 1.9 / 1.6 dB at 0.7× / 1× / 1.4× loop gain | `benches/behav/loop.sp` + `step_bw.py` (phase step Tref/8); the model's rows are pending |

## Specification rows (CI run)

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| band chosen by the bench's own band search (fout at vpre) | — | 3 | 5 (982 MHz) | 1 | loop |
| lock after hold release (within ±50 ps of the final phase) | — | 1.14 µs | 0.89 µs | 0.88 µs | loop |
| spur_dbc | ≤ −32 (stretch −35) | −68.8 | −77.6 | −77.5 | loop |
| tie_pp_ps | ≤ 20 | 4.6 | 1.8 | 1.8 | loop |
| static_phase_ps | ≤ 150 | 58.2 | 79.0 | 26.9 | loop |
| vctrl_ripple_mv (D13) | — | 0.16 | 0.15 | 0.27 | loop |
| power_mw | ≤ 14 (tt) | 5.99 | 5.26 | 7.00 | loop |
| run time (D15), s / ms a step | 20 min planned | 1821 / 16.4 | 1801 / 16.4 | 2020 / 17.7 | loop |
| fmin_mhz over the 6 supply/temperature conditions | ≤ 512 | 291.3 | 195.8 | 428.2 | osc |
| fmax_mhz (lowest of the 6) | ≥ 960 | 2307.6 | 1787.2 | 3002.9 | osc |
| overlap_min_pct (lowest of the 6) | ≥ 10 | 62.9 | 83.5 | 47.8 | osc |
| offset_ps, 30 mismatch seeds (tt only) | ≤ 150 | 14.6 max | — | — | pump |
| up/dn match at vwlo, vwhi, worst seed (D1) | ≤ 10 % | 9.3 % | — | — | pump |
| replica swing error at the window ends, worst seed (D1) | ≤ 5 % | 0.83 % | — | — | pump |
| drift_mv with hold = 1 (D3) | ≤ 5 | 0.0012 | 0.060 | 0.039 | hold |
| divider and d2s at 1.2 × the ring's highest frequency: miscounts (D12) | 0 | 0 at 3142 MHz | 0 at 2207 MHz | 0 at 4653 MHz | divck |
| shortest gated-clock pulse, % of period (D6) | ≥ 45 | 49.1 | 49.0 | 48.9 | gate |
| duty at clk_out0 | 45–55 % | 50.8 | 51.0 | 51.0 | gate |

The oscillator's extremes over all 54 conditions: 70.5 MHz (band 0, slow end, ss_hot −40 °C 1.14 V)
to 3891.6 MHz (band 7, fast end, ff_cold −40 °C 1.26 V); the smallest band span is 2.05:1 and the
replica holds the ring's swing within 0.55 % (osc bench, `swing_err_max_pct`).


## Block budgets at 960 MHz, tt

| block | measured | budget | from |
|---|---|---|---|
| ring | 1.14 mW | 3 | vco helper's scratch deck (band 3, lock point) |
| bias | 0.74 mW | 1 | same |
| d2s | 0.29 mW | 1.2 | CI run, gate bench (d2s_mw, 960 MHz, gate toggling) |
| four buf_16, 0.5 pF each | 3.30 mW | 3.4 | d2s helper's scratch transient, gate always open |
| div (N = 15) | 0.135 mW | 0.8 | d2s/div helper's scratch transient |
| pfd + cp | 0.03 + 0.087 mW | 0.3 | pfd helper's scratch deck; CI run, pump bench (power_uw, seed 1) |
| ladder | 0.09 mW | 0.1 | pfd/lf helper's scratch deck |
| whole macro, locked | see power row | 14 (10 budgeted) | CI run, loop bench |

## Known limits of this cut

- Bias amplifier noise 9.3 nV/√Hz at 32 MHz (target 5); the whole bias 24 nV/√Hz
  (`doc/notes/bias-noise.md`). The jitter row is not built yet.
- The bands are far wider than the 1.35:1 plan (2.05:1 to 5:1, overlaps 48–250 %), for margin
  against extraction; d ln f/dV over band 3's window spans 2.4–5.9 /V over corners (a 2.4:1 loop-gain
  spread before the lock point narrows it). The model's bandwidth rows must confirm it.
- The transistor loop bench costs about 13–17 ms a time step (D15 planned 2.4 ms); a corner takes
  about half an hour (`doc/notes/loop-step-cost.md`).
