# rollingrate — review table

Each finding of the design review of the plan (D1–D15, `design-review.md` of the specification's
owner) and of the second review of the plan (S1–S4, cases found by reading, nothing simulated), the
test or run that covers it, and its state. "Open" means the covering test or run is not built yet;
its key in `signoff/pending` is named.

| id | finding (short) | test or run that covers it | state |
|---|---|---|---|
| D1 | window defined by pump current caps a band's span | window = up/dn match ≤ 10 % and replica swing ≤ 5 %, declared once in `analog/window.spice`; the `pump` bench prints `match_lo_pct`, `match_hi_pct`, `swing_lo_pct`, `swing_hi_pct` at vwlo and vwhi | met: match ≤ 9.3 %, swing ≤ 0.83 % at both ends over 30 seeds at tt (pump bench, CI run 2026-12-20); swing ≤ 0.55 % over 54 conditions (osc bench) |
| D2 | range and overlap over corners and extraction | `osc` rows range_low, range_high, band_overlap at 18 conditions; re-read after the drawn `vco` (issue 3) | schematic: met at 18 conditions a corner (range_low 428.2 MHz, range_high 1787.2 MHz, overlap 47.8 %, CI run 2026-12-20); extracted: open (`vco-layout`) |
| D3 | hold reached only the filter; the PFD kept pumping | `hold` ORed into both PFD resets; `hold` bench (row `hold_drift`, ≤ 5 mV) | met: drift ≤ 0.060 mV at three corners (hold bench, CI run 2026-12-20) |
| D4 | table built cold, tile warms: vctrl leaves the window | `win` comparators and the sequencer's re-search; cocotb drift run | open (`win`, `logic-D4-drift`) |
| D5 | pump current switched with band multiplies loop gain | `cp` has no band port; Icp a fixed fraction of I(vbn) (structural, in `analog/cp.sch`); bandwidth rows at every N and corner from the model | structure: done; rows: open (`rollingrate:spec:bw_low`, `bw_high`, `peaking`) |
| D6 | unlocked or chattering clocks on clk_out | glitch-free gate in `d2s` (kit ICG, enable retimed on the converter's own clock, cleared by en); `gate` bench (row `gate_pulse`, ≥ 45 %) toggles clk_en and en at spread phases; band search and hops with the logic later | clk_en/en toggling: met, ≥ 48.9 % (CI run 2026-12-20); search/hop: open (`logic-D6-gate`) |
| D7 | reference stop freezes the error state | pclk bus, watchdog, logic_refstop row | open (`rollingrate:spec:logic_refstop`) |
| D8 | lock detector sampled at the coincident edge | cocotb with fdiv jittered ±300 ps | open (`logic-D8-lockdet`) |
| D9 | continuous-time bandwidth misses the pump's sampling | bandwidth and peaking read from the edge-by-edge model | open (`rollingrate:spec:bw_low`) |
| D10 | Kvco taken far too low | loop values (Icp, R, C1, C2) chosen on the behavioural reference deck `benches/behav/loop.sp` from the measured gain of the ring; bw rows from the model later | values: done, R 6 kΩ, C1 55 pF, C2 5.5 pF, Icp 7.7 µA from the measured d ln f/dV ≈ 3.4–3.8 /V; rows: open |
| D11 | a pump that conducts between pulses turns imbalance into offset | currents steered to a dump node held at vctrl; `pump_offset` row (30 seeds) and `static_phase` row | met: pump_offset ≤ 14.6 ps over 30 seeds; static_phase ≤ 79.0 ps at three corners (CI run 2026-12-20) |
| D12 | divider or d2s failing at the ring's highest frequency | `divck` bench at each corner (row `div_count`): finds the ring's highest frequency itself, counts every N at 1.2 times it | met: 0 miscounts at 3142 / 2207 / 4653 MHz (tt / ss_hot / ff_cold; divck bench, CI run 2026-12-20) |
| D13 | ripple budget too loose for spur and TIE | `spur`, `tie` rows; the loop bench prints `vctrl_ripple_mv` | met: spur ≤ −68.8 dBc, TIE ≤ 4.6 ps, ripple ≤ 0.27 mV at three corners (loop bench, CI run 2026-12-20) |
| D14 | jitter budget of pump, R and bias | jitter bench with each source's share | open (`rollingrate:spec:jitter`); the bias amplifier reads 9.3 nV/√Hz at 32 MHz against its 5 nV/√Hz budget (`docs/notes/bias-noise.md`, `bias-noise` in `signoff/pending`) |
| D15 | run time of the locked transistor loop | the loop bench prints `steps` and `seconds`; CI time printed by `.ci/run` | missed: 16.4–17.7 ms a step (2.4 planned), 30–34 min a corner (20 planned); CI 41 min in all, under 120 (CI run 2026-12-20; `docs/notes/loop-step-cost.md`) |
| S1 | near-edge flag restarts band search forever when no better band exists | rule written into the logic's description (`rtl/README.md`): act on near_edge only after settled lock; the same band found again keeps lock and reports near_edge as status | open: logic not built (`S1-near-edge-restart`) |
| S2 | holdover after reference loss clocks the tile above its set frequency | rule in `rtl/README.md`: the watchdog closes the output clock gate from the fdiv domain before it asserts hold; the gate reopens only after a new lock | open: logic not built (`S2-holdover-gate`) |
| S3 | clock-gate enable has no controlled phase to ck: runt pulses | `d2s` retimes clk_en through two flip-flops clocked by the gate's own clock (same phase as ckd) before the kit ICG; en = 0 clears the first at once and the second only while that clock is high, so closing never cuts a pulse (`docs/notes/d2s-reset-runt.md`); `gate` bench at each corner | fixed: shortest gated pulse 48.9 % of the period at three corners (gate bench, CI run 2026-12-20); en swept in 0.1 ps steps at tt: ≥ 49.2 % (`docs/notes/d2s-reset-runt.md`) |
| S4 | firmware confirms lock at a new ratio from the old ratio's status | rule in `rtl/README.md`: a RATIO write sets hop_busy and clears locked in the pclk domain in the same cycle; the firmware bench checks the model's frequency at each confirmation | open: logic and firmware not built (`S4-ratio-status`) |
