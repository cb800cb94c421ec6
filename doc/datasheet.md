# rollingrate datasheet

rollingrate is a per-tile clock PLL in IHP SG13G2 1.2 V core devices: an integer-N charge-pump loop
with fref = 64 MHz and fout = N·fref for N = 8..15 (512–960 MHz), from 1.14 to 1.26 V and −40 to
125 °C. Every figure below comes from the schematic netlists with their estimated wire loads
(`cparasitic`), except those of the drawn vco's own section, which come from its extraction. Unless
a row says otherwise, a figure comes from the sign-off run of commit a7faa78 that `.ci/run` made on a clean clone on 2026-12-22 (`signoff run signoff/rollingrate.toml`, called "the
CI run" below, SIGNOFF PASS), or, for the drawn vco, from `signoff run signoff/vco.toml` in the same
CI run. Each figure names its bench and says whether it is a transistor simulation of the schematic
or of the extraction, a figure of the fitted model, an RTL simulation, the routed logic's reports,
or an estimate.

## Macro pins (`analog/pll_top`)

| pin | dir | function |
|---|---|---|
| vdd, vss | supply | 1.14–1.26 V |
| ref | in | 64 MHz reference (CMOS), taken at its rising edge |
| en | in | 1: bias, ring and converter on; 0: all off, clock gate cleared |
| hold | in | 1: vctrl tied to vpre (filter preset) and both PFD flip-flops held in reset |
| band2..0 | in | oscillator band (0 slowest, 7 fastest) |
| p2..0 | in | divider ratio N = 8 + p; change just after fdiv's falling edge (every cell then reads it in the same division cycle) |
| clk_en | in | output clock gate enable (any domain: retimed inside d2s) |
| fdiv | out | divided clock (rises once every N output cycles), to the logic; driven by its own sg13g2_buf_8 |
| near_lo, near_hi | out | vctrl within about 40 mV of the window's fast (lo) or slow (hi) end; set after ref's fall (the input stage adds up to 0.48 ns at rated edges), driven while ref is low and held while it is high, taken by the logic at ref's rise |
| clk_out3..0 | out | four sg13g2_buf_16 outputs (rated for 0.5 pF each) |

The macro is rated for the pin conditions below at every corner, and the loop bench runs at them.

| pin | rating |
|---|---|
| ref | rise and fall times up to 1 ns (10–90 %) |
| fdiv | load up to 100 fF |

ref passes through an input stage of kit cells (a sg13g2_nor2_1 with its inputs tied, then a
sg13g2_inv_2) before it reaches the PFD and the window comparators, and the divider's output drives
the PFD and the fdiv pin through separate cells. The load on fdiv therefore changes only the pin
driver's own delay (120 ps at tt at the rated load, ref-edge deck), not the lock point at the PFD.
At the rated 1 ns edges and 100 fF, fdiv follows ref at the pins by 64.4 ps at tt, 80.0 ps at ss_hot
and 40.8 ps at ff_cold (loop bench, schematic, CI run). Faster ref edges move fdiv earlier,
by 78, 106 and 45 ps at 0.1 ns (ref-edge deck, `make ref-edge`, schematic). With 3 ns edges, outside
the rating, the loop at tt locked at 71.7 ps (`make ref-edge-loop`).

The control logic `rr_ctrl` drives en, hold, band, p and clk_en and reads fdiv, near_lo and near_hi;
its bus registers and sequence are described in `rtl/README.md`. The safe state out of reset is en = 0, hold = 1, clk_en = 0. The divider has no reset, so the
first two fdiv edges after en must be ignored.

With en = 0 the macro is powered down: the bias generator, ring, converter, ladder and window
comparators are off, the ladder's taps rest at VDD, so with hold = 1 vctrl rests there too, and the
clock gate is cleared whatever state the stopped ring left it in. The converter and the gate follow a
copy of en delayed inside `d2s` by 120 to 190 ns over the corners (estimate from a transient of
`d2s` alone), so en must stay low at least 200 ns for the gate to be cleared in both phases of the
stopped clock. The converter wakes within about 25 ns of en (five time constants of its input
coupling), and clk_en may open 40 ns after en at the earliest. The gate bench's power-up case
opens it 60 ns after en with no pulse before and none under 46.3 % of the period after.

| en = 0, hold = 1, ref at 64 MHz | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| supply power (row standby_power: ≤ 10 µW at tt) | 4.82 µW | 5.14 µW | 5.79 µW | standby |

The standby bench drives ref with the rated 1 ns edges and averages the supply current over 32
reference cycles. With
100 ps edges behind two kit inverters, as the bench drove ref before, the macro drew 4.49, 4.96 and
4.84 µW (CI run of b5595b3). Most of the standby power is ref's input stage and the comparators'
clocked inputs switching at 64 MHz, since ref keeps running. Without them the macro drew 0.67 µW at tt and 1.37 µW at ss_hot
(standby bench, `signoff sim` at 7be0c04, before the input stage was merged).

When en rises, hold pulls vctrl from VDD to vpre through the ladder, the hold switch and RZ into C1.
The logic holds vctrl at vpre for 384 reference cycles from en before a search's first band, so the
first band-search count starts 432 cycles after en. The table gives vctrl's distance from vpre
there, the error it makes in that 32-cycle count, and the earliest start that keeps the error within
half an fdiv edge (release bench, schematic, CI run; `doc/notes/lf-release-settling.md`).

| release of en | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| vctrl − vpre at 432 cycles | 0.10 mV | 0.86 mV | 0.005 mV | release |
| error of the first count (row release_count: ≤ 0.5 edge) | 0.012 edge | 0.091 edge | 0.0006 edge | release |
| first count start within 0.5 edge | 224 cycles | 312 cycles | 160 cycles | release |

## Oscillator

The ring has three symmetric-load cells, each a base segment and binary-weighted segments switched
by band[2:0], and every device is four parallel copies of the first cut's, which lowers the ring's
phase noise by 6 dB at the same frequencies. `doc/plots/tuning.png` shows the eight bands at seven
points across the window at tt, 1.2 V and 27 °C (osc bench, `make tuning`, schematic). There Kvco
at vpre rises from 1.5 GHz/V in band 0 to 6.1 GHz/V in band 7, and every band spans about three to
one in frequency.

| quantity | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| ring supply at the N = 15 lock point, converter on its own supply | 4.51 mW | 4.32 mW | 4.58 mW | jitter |
| highest ring frequency (band 7, window's fast end) | 2646 MHz | 1864 MHz | 3912 MHz | divck |

### Drawn vco

The ring and its replica bias are drawn in Magic (`layout/vco.tcl`, `doc/plots/vco_layout.png`) and
signed off alone by `signoff run signoff/vco.toml`: no DRC error in the kit's deck, an LVS match
against `analog/lvs/vco.spice` (the schematic without its estimated wire loads), and the row below
on the capacitance-only extraction (SIGNOFF PASS, 2026-12-22, `doc/notes/vco-layout.md`). The
extracted ring runs at 0.87 to 0.95 of the schematic with its wire loads, because its nodes carry
249 to 313 fF of wiring against the 140 fF estimated. Every other figure of this datasheet still
comes from the schematic, since the models configuration does not yet read the extraction.

| quantity | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| band 7 at the window's fast end (own row vco_fmax), extracted | ≥ 960 MHz | 2403.8 MHz | 1728.1 MHz | 3478.7 MHz | vco |
| the same on the schematic with its wire loads | | 2668.7 MHz | 1884.0 MHz | 3940.0 MHz | vco |
| wiring capacitance, extracted | | 4411 fF | | | vco |
| area (stretch row vco_area) | ≤ 12000 µm² | 28633 µm² | | | vco |

The area misses the stretch row, because every net of a device row runs on its own Metal3 track
across the block's width to its spine.

## Loop

The loop values are the ones that the model bench measured in the CI run by simulating each block
at the corner (an AC run of `lf`, operating points of `cp` with `bias`, a transient of `pfd` driving
`cp` through kit inverters). The lock point at 960 MHz comes from the jitter bench's own ring
transients in the same run.

| quantity | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| Icp at vpre | 25.2 µA | 16.5 µA | 43.9 µA | model (fit) |
| Icp at the N = 15 lock point | 23.2 µA | 15.7 µA | 43.3 µA | jitter |
| R | 1.93 kΩ | 2.16 kΩ | 1.73 kΩ | model (fit) |
| C1, C2 | 139.9, 7.24 pF | 153.9, 7.97 pF | 126.0, 6.52 pF | model (fit) |
| PFD reset pulse with the pump as load | 198 ps | 245 ps | 157 ps | model (fit) |
| bias tracking lag | 0.74 ns | 1.21 ns | 0.50 ns | model (fit) |
| N = 15: band, lock vctrl, Kvco | 3, 0.407 V, 3.69 GHz/V | 5, 0.379 V, 3.61 GHz/V | 1, 0.414 V, 3.17 GHz/V | jitter |

The filter is rppd and cap_cmim, both capacitors returned to VDD: C1 is 232 and C2 is 12 units of
20 × 20 µm (97,600 µm² of MIM, `analog/lf.sch`). The control window runs from 0.20·VDD (fast end) to
0.45·VDD, with vpre = 0.325·VDD in the middle (`analog/window.spice`). The ring's load gates hang on
vctrl through the bias generator's pass gate and add 0.2 to 0.64 pF to C2, which the model's fit of
`lf` alone does not see (estimate: under 0.5 % on the bandwidth).

## Specification rows (CI run, schematic)

The loop bench makes a full acquisition at tt: the model, fitted at the corner, makes the band
search at vpre, and the transistor loop, held at vpre in that band, is released and acquires lock,
settles, and runs 20 judged reference cycles. At ss_hot and ff_cold, where a full acquisition takes
more than 30 minutes, it makes the specification's two runs: the model's settling run fitted at the
corner, then the transistor loop started in lock in the model's band, 250 ps of phase error
corrected, at least 1 µs of settling and 20 judged cycles (`doc/notes/loop-two-run.md`).

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| band (the model's band search at the corner) | | 3 | 5 | 1 | loop |
| model's settling run: lock / settled after release | | 0.99 / 1.16 µs | 0.99 / 1.38 µs | 0.99 / 0.98 µs | loop, model |
| lock_typical, lock_corners (locked) | 1 | 1 | 1 | 1 | loop |
| lock / settled (tt: after release; ss_hot, ff_cold: from the start of the transistor run) | | 0.88 / 1.33 µs | 0.75 / 0.98 µs | 0.11 / 0.48 µs | loop |
| start phase and first vctrl step (two runs) | | | −250 ps, +0.51 mV | −250 ps, +1.40 mV | loop |
| first three fdiv periods | N = 15 | 15, 15, 15 | 15, 15, 15 | 15, 15, 15 | loop |
| spur_dbc | ≤ −32 (stretch −35) | −72.6 | −79.9 | −67.8 | loop |
| tie_pp_ps | ≤ 20 | 1.5 | 2.2 | 4.2 | loop |
| static_phase_ps (fdiv after ref at the pins) | ≤ 150 | 64.4 | 80.0 | 40.8 | loop |
| of it, PFD input skew / pump up-minus-dn width skew | | +73.8 / −9.4 ps | +86.7 / −6.8 ps | +43.1 / −2.3 ps | loop |
| vctrl_ripple_mv (D13) | | 0.31 | 0.29 | 0.43 | loop |
| power_mw | ≤ 14 (tt) | 10.01 | 8.91 | 11.62 | loop |
| time steps, run time, cost of a step | | 101,625, 2265 s, 22.3 ms | 80,605, 1737 s, 21.1 ms | 69,122, 1667 s, 23.6 ms | loop |
| fmin_mhz, highest of the 6 supply and temperature conditions | ≤ 512 | 291.1 | 195.6 | 428.2 | osc |
| fmax_mhz, lowest of the 6 | ≥ 960 | 2344.8 | 1820.2 | 3048.8 | osc |
| overlap_min_pct, lowest of the 6 | ≥ 10 | 64.4 | 85.1 | 49.1 | osc |
| bw_min_mhz / bw_max_mhz over N = 8..15 | 1.5 / 5 | 2.71 / 3.35 | 1.97 / 2.23 | 3.67 / 4.43 | model |
| peaking_max_db | ≤ 3 | 1.85 | 1.99 | 1.77 | model |
| hop_settle_us, slowest same-band hop | ≤ 3 | 0.87 | 1.11 | 0.72 | model |
| band_hop_relock_us (stretch) | ≤ 8 | 1.76 | 1.76 | 1.76 | model |
| phase_step_err_pct, model against transistors | ≤ 20 | 3.72 | 6.61 | 1.92 | agree |
| freq_step_err_pct, model against transistors | ≤ 20 | 2.70 | 3.15 | 2.08 | agree |
| rj_ps_rms (estimate, next section) | ≤ 12 | 6.3 | 9.1 | 4.0 | jitter |
| gain through the bias generator against Kvco (V9, own row gain_split) | ≤ 5 % | 0.29 % | 0.10 % | 0.43 % | jitter |
| offset_ps, 30 mismatch seeds (tt only) | ≤ 150 | 11.4 to 85.4 | | | pump |
| up/dn match at vwlo, vwhi, worst seed (D1) | ≤ 10 % | 8.7 % | | | pump |
| replica swing error at the window ends, worst seed (D1) | ≤ 5 % | 0.67 % | | | pump |
| Icp at vpre over the 30 seeds | | 19.2 to 30.5 µA | | | pump |
| drift_mv with hold = 1 (D3) | ≤ 5 | 0.0078 | 0.031 | 0.067 | hold |
| miscounts at 1.2 × the ring's highest frequency (D12) | 0 | 0 at 3175 MHz | 0 at 2237 MHz | 0 at 4695 MHz | divck |
| wrong-way periods over the 14 adjacent ratio changes launched at fdiv's fall (R11) | 0 | 0 | 0 | 0 | divhop |
| near_lo sets above vwlo / near_hi sets below vwhi (D4) | 15–60 mV | 41.5 / 37.2 mV | 47.2 / 43.4 mV | 40.5 / 35.4 mV | win |
| win power / charge on vctrl at each ref edge | ≤ 100 µW / ≤ 1 fC | 8.8 µW / 0.07 fC | 5.9 µW / 0.08 fC | 14.0 µW / 0.03 fC | win |
| shortest gated-clock pulse, % of period, toggling and power-up cases (D6, V7) | ≥ 45 | 47.53 | 48.59 | 46.34 | gate |
| clk_out pulses while the gate must be closed, four power-ups after a stopped ring (V7, own row gate_power_up) | 0 | 0 | 0 | 0 | gate |
| duty at clk_out0 | 45–55 % | 50.8 | 50.9 | 51.0 | gate |

The model's bandwidth spreads by at most 1.24:1 over N within a corner, because the pump's current
follows the ring's tail current (D5), and by 2.2:1 over the corners, where Icp at vpre moves from
16.5 to 43.9 µA. The model's s-domain cross-check reads 3 to 6 % narrower than its modulation
measure, the pump's sampling lag (D9). band_hop_relock_us is the lock detector's least time
(settle plus two windows), because the loop acquires inside its first two windows.

## Agreement of the model with the transistor loop

The agree bench gives the model, fitted at the corner, and the whole transistor deck the same two
steps in one transient from a locked start at N = 14 in N = 15's band: a reference phase step of
Tref/8, then the ratio step 14 → 15 launched at fdiv's fall by a kit flip-flop. Each run lasts until
the model's responses have stayed within 5 % of each step (`model/README.md`, section "Agreement
with the transistors"). `doc/plots/agree.png` shows both loops at ss_hot in the CI run of ceb9c92,
before the rated pins. Every figure below is from the CI run, schematic against model, with ref at
1 ns edges and 100 fF on fdiv.

| quantity | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band (N = 15's) | | 3 | 5 | 1 |
| ring in the macro against the ring bench at the start (`level_pct`) | | −0.14 % | −0.35 % | −0.09 % |
| largest difference before the step (`start_err_ps`) | | 13.2 ps | 17.7 ps | 8.1 ps |
| agree_phase: worst difference, at reference edge | ≤ 20 % | 3.72 %, 18 | 6.61 %, 19 | 1.92 %, 20 |
| phase at the request edge, model / transistors | | 57.6 / 97.8 ps | 69.3 / 118.0 ps | 59.6 / 92.0 ps |
| agree_freq: worst difference, in reference cycle | ≤ 20 % | 2.70 %, 55 | 3.15 %, 68 | 2.08 %, 42 |
| first fdiv period of N = 15 (request at edge) | | 52 (51) | 64 (63) | 40 (39) |
| transient: reference edges, time steps | | 97, 79,544 | 122, 99,683 | 75, 61,975 |

With the rated pins the phase step's largest difference lies near its peak, 18 to 20 edges after
the step, and the transistors' phase at the request edge sits 32 to 49 ps after the model's, which
leaves out the ref input stage and the fdiv drivers. The transistors' fdiv periods counted 14 up to
the launch and 15 from the next period at every corner.

## Random jitter (estimate)

The jitter bench estimates the random jitter at 960 MHz from the ring's impulse sensitivity
functions (36 charge kicks in one transient at the lock point), the ring's device noise from .noise
at 16 instants of the cycle, and the pump's, the filter resistor's and the bias generator's noise at
the lock point, all shaped by the model's closed loop at N = 15 and integrated from 10 kHz to
32 MHz (`doc/notes/jitter-estimate.md`). ngspice has no periodic noise analysis, so every figure in
this table is an estimate, from the CI run. The bias generator's share uses the ring's gains from
vbn and vbp, each from steps either side of the lock point, and their sum through the generator
is checked against Kvco (row gain_split).

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| rj_ps_rms (total) | ≤ 12 ps | 6.3 | 9.1 | 4.0 |
| ring share | | 4.9 | 7.2 | 3.1 |
| filter resistor share | | 3.2 | 4.5 | 1.9 |
| bias generator share | | 2.3 | 3.1 | 1.4 |
| k_vbn / k_vbp at the lock point | | 1.22 / −2.93 GHz/V | 0.71 / −3.11 GHz/V | 1.42 / −2.33 GHz/V |
| gain through the generator / Kvco | | 3.68 / 3.69 GHz/V | 3.60 / 3.61 GHz/V | 3.16 / 3.17 GHz/V |
| pump share | | 0.7 | 0.9 | 0.5 |
| ring, free-running, at 1 MHz offset | | −93.5 dBc/Hz | −91.7 dBc/Hz | −95.3 dBc/Hz |
| bias generator, referred to vctrl through the ring's frequency, 32 MHz / 1 MHz | | 2.8 / 3.9 nV/√Hz | 3.6 / 4.3 nV/√Hz | 2.1 / 3.9 nV/√Hz |

The row is met at every corner, with 2.9 ps to spare at ss_hot, the corner with the lowest pump
current and bandwidth. The ring's share is still the largest, above the architecture's 4 ps budget
for it, and the filter resistor's share is 4.5 ps at ss_hot against its 4 ps. The estimate leaves out
the converter, the divider and the buffers. `doc/plots/phase_noise.png` shows the output phase noise
by source at tt (`make phase-noise`).

## Logic and firmware

`rr_ctrl` runs its bus at pclk from 50 to 200 MHz. The ratio (RATIO), calibrate and relock are
requests: STATUS.hop_busy is set at a RATIO write and STATUS.cal_busy at a calibrate or relock write,
each on the write's own pclk edge, and either clears only at lock on what was asked for or at an
error. With CTRL.en = 1 and no reference, STATUS.ref_lost and irq are set within 65 pclk cycles. The
manual is `rtl/README.md`, and the firmware's is `fw/README.md`.

The logic goes through the kit's stock OpenROAD flow (`flow/run.sh`, `make flow`,
`doc/plots/logic_layout.png`), timed in OpenSTA at the slow and fast Liberty corners, each loaded
alone on its own extraction of the routed layout, with a 5 % derate. pclk is timed at 200 MHz, ref at
64 MHz, and fdiv at the divider's highest output at the matching ring corner (3.5 ns at the slow
corner, 1.7 ns at the fast one), with 1.5 ns of the tile's bus on either side of the block
(`doc/notes/logic-flow.md`). Figures from the flow bench, CI run:

| quantity | limit | figure |
|---|---|---|
| worst setup slack, slow and fast corners (row flow_setup) | ≥ 0 ns | 0.0958 ns |
| worst hold slack (row flow_hold) | ≥ 0 ns | 0.0548 ns |
| violations of the kit's KLayout DRC deck, its main rules (row flow_drc) | 0 | 0 |
| LVS errors, the kit's KLayout deck (row flow_lvs) | 0 | 0 |
| die / core / cell area | | 121,292 / 97,005 / 51,086 µm² |

The DRC figure leaves out the deck's density rules, which judge a filled chip, and its extra
(maximal) rules, which took longer than the flow and were run once by hand on an earlier layout,
with no finding.

The firmware bench steps the C11 firmware (`fw/`) through ctypes against `rr_ctrl` in Icarus,
closed around the model fitted at tt: power-up, the band table, each ratio N = 8..15 with its lock
confirmed and the model's output checked against N·fref, and recovery from each STATUS error flag.
CI run: failures 0 (row firmware_failures), 8 ratios locked (row firmware_ratios); 24 confirmations
within 0.115 % of N·fref (`signoff sim` at d982d6d).

## Bias generator

The `bias_noise` bench refers the noise at vbn to vctrl through vbn's own gain from vctrl, the
measure of the architecture's budget. Its figures come from `signoff sim signoff/rollingrate.toml
bias_noise` runs of the committed bench with the ring of four copies on 2026-12-21 (the bench has no
row, so the CI run does not run it).

| figure | budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| white noise (32 MHz) | ≤ 8 nV/√Hz | 6.2 | **9.06** | 4.6 |
| noise at 1 MHz | ≤ 20 nV/√Hz | 15.2 | 18.4 | 13.3 |
| power in the lock region / at vwlo | ≤ 3 mW | 1.66 / 2.27 mW | 1.13 / 1.51 mW | 2.64 / **3.58** mW |
| tracking bandwidth | ≥ 10 × the loop's | 94 MHz | 37 MHz | 195 MHz |

The jitter bench refers the same noise through the ring's frequency, where vbp follows vctrl and part
of vbn's noise cancels, and reads it two to three times lower (previous section).

## What was run and what was not

Run in the CI run of a7faa78, at tt, ss_hot and ff_cold: the osc bench at 18 supply and temperature
conditions a corner, the loop bench (tt: the full acquisition from vpre in the model's band; ss_hot
and ff_cold: the two runs) and the agree bench, both with ref at 1 ns edges and 100 fF on fdiv, the
model bench with its block fits, the jitter bench, the hold, divck, divhop, gate, win, standby and
release benches, the pump bench over 30 mismatch seeds at tt, the logic bench at tt (the reset test
and 24 cocotb cases of `rr_ctrl` in Icarus closed around the model fitted at tt, and at −40 and
125 °C for the ring alone), the firmware bench, the flow bench, and the three planted faults of the
models configuration (`cp_tail_mismatch`, caught by pump_offset; `lf_c1_small`, C1 drawn at C2's
size, caught by peaking; `logic_hold_with_gate`, the watchdog raising hold together with closing the
gate, caught by logic_failures). Beside it, `signoff run signoff/vco.toml` ran the drawn vco's DRC,
LVS, extraction and row at the three corners, and its planted fault `tail_wrong_track`, caught by
LVS. `make rtl-test` (the logic's unit testbenches, Verilator lint, Yosys synthesis to 2125 generic
cells) and `make layout` ran before them. Each block's own bench ran once at the five crossings of
`doc/crossings.md` (`make crossings` at d4cf79b, on the schematic), with the pump's mismatch seeds
left out there.

Not run: the loop, agree, jitter, model and every other bench of the models configuration on the
drawn vco's extraction (it is prepared on a branch and read so far at tt only, outside CI), the
crossings after d4cf79b, the flow's DRC density and extra rules on the final layout, and
`signoff run --release`. The full acquisition on transistors ran at ss_hot and ff_cold only outside
CI, on the ring of four copies and the previous divider, before win was added (`signoff sim` of the
loop bench, 2026-12-21, locked at both; `doc/notes/ring-four-copies.md`). The jitter figures are
estimates from impulse sensitivity and .noise, never from a noisy transient, and their decks do not
hold win. The bias_noise bench ran only as `signoff sim` on the committed bench. The block powers of
the architecture's budget are not measured one by one by a committed bench, except the ring's
(jitter bench), the converter's and buffers' (gate bench, 0.24 and 1.10 mW at tt), the pump's (109 to
166 µW over the 30 seeds at tt, pump bench), the bias generator's (bias_noise bench) and win's (win
bench). The pump's offset figure moves by up to some tens of picoseconds with the time step
(`doc/notes/pump-offset-timestep.md`).

## Known limits

- The ring draws 4.5 mW against its 3 mW budget, the price of its lower phase noise; the loop's
  power row is met with 9.99 mW at tt.
- The bias generator's white noise is 9.06 nV/√Hz at ss_hot against its 8 nV/√Hz budget, and it
  draws 3.58 mW at the window's fast end at ff_cold against 3 mW.
- The sign-off took 367.0 CPU-minutes and 53.9 min on 8 cores in the CI run, against 200 and 45
  (`.ci/run` 57.1 min in all); the agree and loop benches take about 100 CPU-minutes each
  (`doc/notes/run-time-budget.md`).
- A band search now holds vctrl at vpre for 6 µs before its first count (N1), so a relock takes
  14.1 µs to lock, a hop to a ratio with no table entry 12.7 µs and a calibration 46.7 µs at tt
  (logic bench, RTL around the model).
- The osc deck's convergence with the standby footers of d2s rests on a node shunt whose value was
  chosen by trial (`doc/notes/osc-d2s-footer-op.md`).
- The drift case of the logic bench (table built on the −40 °C ring, loop warmed to 125 °C) keeps
  its band and lock, because the tt ring drifts 14 to 18 % at vpre, so the logic's relock on a
  near-edge flag is covered only by the near-edge case, which scales the ring by 2.52.
