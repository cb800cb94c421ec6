# Edge-by-edge model

`pll.py` advances the loop from one event to the next: reference edges, the PFD's reset, the
divider's edges and the logic's actions. Between events the pump current is constant, so the filter
is solved in closed form and only the ring's phase is integrated numerically.

## Loop

| part | model |
|---|---|
| PFD | up rises at ref's rising edge, dn at fdiv's; both fall `t_rst` after the later one. Hold clears both and blocks new pulses. |
| pump | i = i_idle(v) − Iup(v)·up + Idn(v)·dn into vctrl, each interpolated over the control window and taken at vctrl at the start of the interval. An up pulse lowers vctrl. |
| filter | C2·dv/dt = i − (v − v1)/R − g·(v − vpre) and C1·dv1/dt = (v − v1)/R, with g = 1/R_hold while hold is asserted and the fitted leakage otherwise. C1 and C2 return to VDD. |
| bias | the ring sees vb, a first-order lag of vctrl: τ·dvb/dt = v − vb. |
| ring | ln f_b(v) is a quadratic in v over the window and continues linearly in ln f beyond it. The phase is integrated by Simpson's rule over at most Tref/10, and an output edge is placed where the phase reaches an integer. |
| divider | fdiv rises `t_div` after the output edge that completes the count and stays high for `div_high` output cycles. The period that begins at fdiv's rise k counts 8 + p0 + 2·p1 + 4·p2, with p0 read at fdiv's fall k, p1 at fdiv's rise k and p2 two output cycles before rise k. On the drawn divider at ss_hot p1 is read just after the output of a flip-flop clocked at rise k, so a change launched at that rise takes effect one period later; a change launched at fdiv's fall, as the logic makes it, is read new either way. |

The filter, the bias lag and the pump form a linear system x' = A·x + b for x = (vctrl, v(C1), vb).
It is diagonalised once for each state of hold, so a step of any length is exact.

## Logic

The logic's timing is read from `rtl/rr_timing.svh`, and a line that cannot be read is an error.

| name | meaning |
|---|---|
| `SETTLE_CYCLES` | reference cycles held at vpre before a count, and before a hop's release |
| `WINDOW_CYCLES` | reference cycles in one count of fdiv edges |
| `TIE_COUNTS` | how far from 2 W the two last candidates' counts may sum before both are counted again |
| `FINE_CYCLES` | reference cycles in each of those two counts |
| `COUNT_FLOOR` | a count below this ends band search in its error (dead ring or failing divider) |
| `LOCK_WINDOWS` | windows in a row within the tolerance for lock |
| `LOCK_TOLERANCE` | allowed difference between the count and `WINDOW_CYCLES` |

Band search holds vctrl at vpre and counts fdiv edges for each candidate band between captures on
ref's falling edge. A binary search finds the fastest band whose count does not exceed the window,
and the nearer of it and the next band is chosen: the upper one when their counts sum to less than
2 W. When the sum lies within `TIE_COUNTS` of 2 W, both are counted again over `FINE_CYCLES` and
compared with 2 `FINE_CYCLES` in the same way, the lower one on a tie. A ratio within one band is launched at fdiv's
falling edge. A ratio in another band asserts hold, switches band and ratio, waits
`SETTLE_CYCLES`, releases hold and waits for the lock detector.

## Fit

`fit.py` simulates each block at the corner given by `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`.
Nothing is read from netlist text, and nothing is stored between runs.

| parameter | block and run |
|---|---|
| f_b(vpre) of every band | the vco (ring and bias generator, its extraction in the sign-off) with d2s, one short transient per band (1.5 cycles settling, 3 counted, 55 steps a cycle) |
| f_b(v) at vwlo and vwhi | the same, for the bands that bracket N·fref at vpre for some N. The other bands keep their own vpre frequency and borrow the shape of the nearest fitted band. |
| τ of the bias | the same circuit, vctrl stepped 20 mV toward the fast end. A lag is fitted to the cycle-by-cycle frequency. |
| Iup, Idn, i_idle | cp with the vco's bias generator (its ring held still), operating points at five vctrl values across the window |
| R, C1, C2, leakage | lf, AC admittance at vctrl from 10 kHz to 200 MHz, linear least squares |
| R_hold, vpre, vwlo, vwhi | lf with hold asserted: admittance at 100 Hz and the ladder's taps |
| t_rst | pfd with the pump as load, inputs through kit inverters, fdiv 1 ns late and then 1 ns early |
| t_div, div_high | div clocked at 14·fref through kit inverters, from power-up (`uic`), after two divided periods |
| read edges of p0, p1, p2 | the same run: kit flip-flops launch 13 → 14 at fdiv's rise and 14 → 13 at its fall. The periods must run 13, 12, 14, 13, which is what the model's read edges give, or the fit fails. |

The converter's delay is left out of `t_div`. It only moves the static phase.

## API

| name | returns |
|---|---|
| `Params` | every fitted value, with `vdd`, `vwlo`, `vpre`, `vwhi` and `fref` |
| `fit(workdir, n_list, workers)` | `Params` for the corner of the environment, with `workers` block simulations at a time (2 unless given) |
| `refine_band(workdir, params, band, voltages)` | `Params` with the band's curve through the ring measured at each of voltages, over their span, and the measured frequencies |
| `scale_band(params, band, ratio)` | `Params` with every frequency of the band multiplied by ratio |
| `lock_point(params, n, band)` | vctrl where f_b(v) = n·fref |
| `kvco(params, band, v)` | abs(df/dv) in Hz/V |
| `pump_current(params, v)` | the mean of Iup and Idn in A |
| `phase_transfer(params, n, band, freqs)` | closed-loop transfer from ref's phase to fdiv's phase |
| `table(params)` | the band that band search picks for each N |
| `acquire(params, n, timing, run_time)` | band search at vpre, `SETTLE_CYCLES` in the chosen band, release and `run_time` of acquisition, with the release time and the lock detector's lock |
| `phase_error(loop)` | each reference rise and the nearest fdiv rise less it (nan where none lies within Tref/2) |
| `phase_settle_time(t_ref, error, band, t0)` | from t0 until the phase error stays within band of its mean over the last 20 edges |

`phase_transfer` modulates the reference's edges with a multisine of 5 ps rms over every bin of a
512-cycle period (Schroeder phases keep the pump in its linear range). The second period gives the
transfer at each bin, and the sampled impulse response gives it at any frequency. The transfer is
1 at DC, and the error transfer is 1 − H.

## Bench

`python3 -m model.bench` is the `model` bench. It prints the fitted values, the table band, lock
point and d ln f/dV of every N, and then these figures.

| figure | definition |
|---|---|
| `bw_min_mhz`, `bw_max_mhz`, `peaking_max_db` | −3 dB bandwidth and peaking of `phase_transfer` at each N in its table band |
| `bw_sdomain_*`, `peaking_sdomain_max_db` | the continuous-time cross-check, with Icp and Kvco at the lock point |
| `hop_settle_us` | every adjacent pair in one band, both ways, from the launch at fdiv's fall until the output frequency averaged over each reference cycle stays within 0.1 % of N'·fref |
| `band_hop_relock_us` | every adjacent pair that changes band, both ways, from the request until the lock detector's lock |
| `fit_cpu_min`, `model_cpu_min` | CPU time of the simulations and of the model |

The bench also leaves its fit in its run folder as `params.pkl`. `python3 -m model.gain_study TT
SS_HOT FF_COLD` reads three such folders and prints how evenly a pump-current code, chosen at each
ratio's lock point from a measured quantity, sets the bandwidth over every ratio and corner
(`doc/notes/gain-calibration-measure.md`).

## Agreement with the transistors

`python3 -m benches.agree` is the `agree` bench. After the same fit it runs the model and then
the corner's whole transistor deck (`benches/agree/step.sp`) through the same two steps, and
compares them edge for edge.

1. N = 15's band comes from the model's band search, and the ratio step 14 → 15 runs in it at every
   corner.
2. The fit's ring bench measures that band at the model's lock voltages of N = 13.5, 14.5 and 15.5,
   and the band's curve becomes the quadratic through these three points over their span
   (`refine_band`). The window's quadratic is off by up to about 1 % between its points, which would
   start the transistors out of lock (`doc/notes/agree-start-frequency.md`).
3. The model locks at N = 14 from its lock point and runs 300 reference cycles. The next reference
   edge is edge 0. The model's state a quarter cycle before it (vctrl and C1) and its phase at it are
   the transistors' start.
4. The deck runs two reference cycles from that start with no step, and the band's curve is scaled
   by the ratio of the transistors' frequency over them to the model's (`level_pct`, `scale_band`):
   at ss_hot the ring in the macro runs 0.26 % slower than the ring bench at the same vctrl. The
   model's start is then set again.
5. From edge 4 every reference edge is Tref/8 late. The ratio request comes three quarters of a
   cycle after the edge from which the model's phase error stays within 5 % of the step, plus four
   cycles, and is launched at fdiv's next fall. The run ends four cycles after the model's
   frequency, averaged over each reference cycle, has come to stay within 5 % of the step of N'·fref.
6. The transistor deck starts with the ring, converter and divider nodes of a held run of the same
   deck, vctrl and C1 at the model's state, and its reference placed so that fdiv is off it by the
   model's phase. The ratio bit p0 comes from a kit flip-flop clocked at fdiv's fall, as the logic
   launches it.

| figure | definition |
|---|---|
| `phase_step_err_pct` | largest abs(model − transistors) of t(fdiv) − t(ref) at the PFD, over the edges from the phase step to the request, as a percentage of Tref/8 |
| `freq_step_err_pct` | largest abs(model − transistors) of the output frequency averaged over each reference cycle, over the cycles from the request to the end, as a percentage of fref |
| `phase_worst_edge`, `freq_worst_cycle` | where each worst difference lies |
| `start_phase_ps`, `start_err_ps` | the transistors' phase at edge 0, and the largest difference before the step |
| `static_phase_model_ps`, `static_phase_transistors_ps` | each loop's phase at the request edge |
| `ratio_step_period` | the transistors' first fdiv period of N = 15; the run is void unless every period before it counts 14 and every one from it 15 |
| `span_low`, `span_mid`, `span_high` | the refined band's points (N = 13.5, 14.5, 15.5): vctrl and the measured frequency |
| `level_pct` | the transistors' frequency over the first two cycles against the model's, less 100 % |
| `request_edge`, `last_edge`, `band` | the run as the model planned it |

The run is also void when the transistors start more than 20 ps away from the model's phase. The
transistors' frequency counts clk_out0's rising edges, interpolated at each reference edge. Both
responses are written to `traces.txt` in the run folder, which `benches/plot_agree.py` draws
(`make agree`).
