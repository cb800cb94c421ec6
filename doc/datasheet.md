# rollingrate datasheet

rollingrate is a per-tile clock PLL in IHP SG13G2 1.2 V core devices: an integer-N charge-pump loop
with fref = 64 MHz and fout = N·fref for N = 8..15 (512–960 MHz), from 1.14 to 1.26 V and −40 to
125 °C. Every analog leaf is drawn and is simulated from its capacitance-only extraction in every
bench that holds it, and the top's own wires are the wire loads that the assembled macro's
extraction gives. A transistor figure is therefore marked "extraction", and kit cells are
simulated from the kit's netlists. Unless a row says otherwise, a figure comes from the sign-off
run of commit efd7768 that `.ci/run` made on a clean clone on 2026-12-23 (`signoff run
signoff/rollingrate.toml`, called "the CI run" below), or, for a drawn block alone, from `signoff
run signoff/NAME.toml` in the same CI run. Each figure names its bench and says whether it is a
transistor simulation, a figure of the fitted model, an RTL simulation, the routed logic's reports,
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
At the rated 1 ns edges and 100 fF, fdiv leads ref at the pins at tt and ss_hot and follows it at
ff_cold (row static_phase_ps under Specification rows, signed). Faster ref edges move fdiv earlier,
by 78, 106 and 45 ps at 0.1 ns (ref-edge deck, `make ref-edge`, schematic, before the extraction),
which widens the lead: at ss_hot the lead in that row and the 106 ps add to about 159 ps at the pins
for 0.1 ns edges (estimate). With 3 ns edges, outside the rating, the loop at tt locked with fdiv
71.7 ps after ref, where the same schematic loop at 1 ns gave 64.9 ps after (`make ref-edge-loop`,
schematic, `doc/notes/ref-input-stage.md`). The specification defines static_phase at the PFD's inputs (refb
and fdivp inside the macro); the loop bench reads it at the pins, so the delays of ref's input
stage and of fdiv's two drivers are in its figure, and it does not save the PFD's inputs.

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
opens it 60 ns after en with no pulse before and none under 45.8 % of the period after.

| en = 0, hold = 1, ref at 64 MHz | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| supply power, 1 GΩ shunt on every node (row standby_power: ≤ 10 µW at tt) | 8.38 µW | 8.62 µW | 9.32 µW | standby, extraction |

The standby bench drives ref with the rated 1 ns edges and averages the supply current over 32
reference cycles. These figures hold only with the deck's 1 GΩ shunt to ground on every node
(`.option rshunt=1e9`), which a chip does not have: with en = 0 the ring and d2s stop, the TSPC
divider's dynamic nodes have no DC path, and the shunt holds them near ground (its current is part
of the figures). Left nearer to their own leakage, several of the divider's dynamic nodes rest
between the rails and the gates they drive conduct: with a 1 TΩ shunt the macro misses the
standby_power row at tt, and with no shunt it misses it at ff_cold, while the other case at each
corner finds no operating point (the standby deck with only its shunt changed, run outside the
sign-off and not committed; pending `standby-leakage`). The macro's own figure under Layout was
taken with its deck's 10 GΩ shunt on every node and was not run with a weaker one. With
100 ps edges behind two kit inverters, as the bench drove ref before, the macro drew 4.49, 4.96 and
4.84 µW (CI run of b5595b3, schematic). Most of the standby power is ref's input stage and the comparators'
clocked inputs switching at 64 MHz, since ref keeps running. Without them the macro drew 0.67 µW at tt and 1.37 µW at ss_hot
(standby bench, `signoff sim` at 7be0c04, before the input stage was merged).

When en rises, hold pulls vctrl from VDD to vpre through the ladder, the hold switch and RZ into C1.
The logic holds vctrl at vpre for 384 reference cycles from en before a search's first band, so the
first band-search count starts 432 cycles after en. The table gives vctrl's distance from vpre
there, the error it makes in that 32-cycle count, and the earliest start that keeps the error within
half an fdiv edge (release bench, extraction, CI run; `doc/notes/lf-release-settling.md`).

| release of en | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| vctrl − vpre at 432 cycles | 0.15 mV | 0.96 mV | 0.004 mV | release |
| error of the first count (row release_count: ≤ 0.5 edge) | 0.012 edge | 0.093 edge | 0.0005 edge | release |
| first count start within 0.5 edge | 224 cycles | 312 cycles | 160 cycles | release |

## Oscillator

The ring has three symmetric-load cells, each a base segment and binary-weighted segments switched
by band[2:0], and every device is four parallel copies of the first cut's, which lowers the ring's
phase noise by 6 dB at the same frequencies. `doc/plots/tuning.png` shows the eight bands at seven
points across the window at tt, 1.2 V and 27 °C (osc bench, `make tuning`, extraction). There Kvco at vpre rises
from 1.4 GHz/V in band 0 to 5.6 GHz/V in band 7, and every band spans about three to one in
frequency.

| quantity | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| vco supply (ring and bias generator) at the N = 15 lock point, converter on its own supply | 6.70 mW | 5.86 mW | 8.09 mW | jitter, extraction |
| highest ring frequency (band 7, window's fast end) | 2354.6 MHz | 1689.3 MHz | 3420.0 MHz | divck, extraction |

### Drawn vco

The ring and its replica bias are drawn in Magic (`layout/vco.tcl`, `doc/plots/vco_layout.png`) and
signed off alone by `signoff run signoff/vco.toml`: no DRC error in the kit's deck, an LVS match
against `analog/lvs/vco.spice` (the schematic without its estimated wire loads), and the row below
on the capacitance-only extraction (SIGNOFF PASS in the CI run, `doc/notes/vco-layout.md`). The
extracted ring runs at 0.87 to 0.95 of the schematic with its wire loads, because its nodes carry
249 to 313 fF of wiring against the 140 fF estimated. The models configuration simulates this
extraction in every bench that holds the vco, with each device's fingers merged into one instance
(`make extract`, `doc/notes/vco-extraction-models.md`). The bands were not re-centred: on the
extraction every row of the oscillator bench is met at its 18 conditions (next section).

| quantity | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| band 7 at the window's fast end (own row vco_fmax), extracted | ≥ 960 MHz | 2398.1 MHz | 1724.2 MHz | 3470.0 MHz | vco |
| the same on the schematic with its wire loads, before d2s's converter grew (CI run of 2dc576b) | | 2668.7 MHz | 1884.0 MHz | 3940.0 MHz | vco |
| wiring capacitance, extracted | | 4411 fF | | | vco |
| area (stretch row vco_area) | ≤ 12000 µm² | 28633 µm² | | | vco |

The area misses the stretch row, because every net of a device row runs on its own Metal3 track
across the block's width to its spine.

## Loop

The loop values are the ones that the model bench measured in the CI run by simulating each block
at the corner (an AC run of `lf`, operating points of `cp` with the vco's bias generator, a transient
of `pfd` driving `cp` through kit inverters, and the vco's bands). The lock point at 960 MHz comes
from the jitter bench's own ring transients in the same run. Both hold the vco's extraction.

| quantity | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|
| Icp at vpre | 25.2 µA | 16.4 µA | 43.9 µA | model (fit) |
| Icp at the N = 15 lock point | 27.0 µA | 17.9 µA | 51.8 µA | jitter |
| R | 1.93 kΩ | 2.16 kΩ | 1.73 kΩ | model (fit) |
| C1, C2 | 140.2, 7.29 pF | 154.2, 8.02 pF | 126.3, 6.57 pF | model (fit) |
| PFD reset pulse with the pump as load | 119 ps | 96 ps | 102 ps | model (fit) |
| bias tracking lag | 0.93 ns | 1.26 ns | 0.66 ns | model (fit) |
| N = 15: band, lock vctrl, Kvco | 3, 0.376 V, 3.37 GHz/V | 5, 0.354 V, 3.34 GHz/V | 1, 0.369 V, 2.81 GHz/V | jitter |

The filter is rppd and cap_cmim, both capacitors returned to VDD: C1 is 232 and C2 is 12 units of
20 × 20 µm (97,600 µm² of MIM, `analog/lf.sch`). The control window runs from 0.20·VDD (fast end) to
0.45·VDD, with vpre = 0.325·VDD in the middle (`analog/window.spice`). The ring's load gates hang on
vctrl through the bias generator's pass gate and add 0.2 to 0.64 pF to C2, which the model's fit of
`lf` alone does not see (estimate: under 0.5 % on the bandwidth).

## Specification rows (CI run, extraction)

The loop bench makes a full acquisition at tt: the model, fitted at the corner, makes the band
search at vpre, and the transistor loop, held at vpre in that band, is released and acquires lock,
settles, and runs 20 judged reference cycles. At ss_hot and ff_cold, where a full acquisition takes
more than 30 minutes, it makes the specification's two runs: the model's settling run fitted at the
corner, then the transistor loop started in lock in the model's band, 250 ps of phase error
corrected, at least 1 µs of settling and 20 judged cycles (`doc/notes/loop-two-run.md`).

| row | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| band (the model's band search at the corner) | | 3 | 5 | 1 | loop |
| model's settling run: lock / settled after release | | 0.99 / 1.16 µs | 0.99 / 1.77 µs | 0.99 / 1.08 µs | loop, model |
| lock_typical, lock_corners (locked) | 1 | 1 | 1 | 1 | loop |
| lock / settled (tt: after release; ss_hot, ff_cold: from the start of the transistor run) | | 0.90 / 1.15 µs | 0.67 / 0.97 µs | 0.42 / 0.72 µs | loop |
| start phase and first vctrl step (two runs) | | | −250 ps, +0.26 mV | −251 ps, +1.30 mV | loop |
| first three fdiv periods | N = 15 | 15, 15, 15 | 15, 15, 15 | 15, 15, 15 | loop |
| spur_dbc | ≤ −32 (stretch −35) | −71.0 | −71.2 | −71.2 | loop |
| tie_pp_ps | ≤ 20 | 1.2 | 1.5 | 5.7 | loop |
| static_phase_ps: fdiv − ref at the pins, signed (the row judges its size) | ≤ 150 | −14.0 | −53.1 | +3.7 | loop |
| of it, the skew from the pins to up and dn / the pump's up-minus-dn width skew | | −53.2 / +39.2 ps | −112.9 / +59.8 ps | −31.1 / +34.8 ps | loop |
| vctrl_ripple_mv (D13) | | 0.42 | 0.29 | 0.53 | loop |
| power_mw | ≤ 14 (tt) | 11.31 | | | loop |
| time steps, run time, cost of a step | | 92,568, 1456 s, 15.7 ms | 81,373, 1216 s, 14.7 ms | 69,765, 1146 s, 16.0 ms | loop |
| fmin_mhz, highest of the 6 supply and temperature conditions | ≤ 512 | 257.4 | 179.2 | 366.6 | osc |
| fmax_mhz, lowest of the 6 | ≥ 960 | 2074.9 | 1654.6 | 2634.0 | osc |
| overlap_min_pct, lowest of the 6 | ≥ 10 | 62.4 | 83.1 | 46.8 | osc |
| bw_min_mhz / bw_max_mhz over N = 8..15 | 1.5 / 5 | 2.67 / 3.10 | 2.01 / 2.19 | 3.61 / 4.33 | model |
| peaking_max_db | ≤ 3 | 1.87 | 1.97 | 1.79 | model |
| hop_settle_us, slowest same-band hop | ≤ 3 | 0.89 | 1.11 | 0.72 | model |
| band_hop_relock_us (stretch) | ≤ 8 | 1.76 | 1.76 | 1.76 | model |
| phase_step_err_pct, model against transistors | ≤ 20 | 3.35 | 6.74 | 1.59 | agree |
| freq_step_err_pct, model against transistors | ≤ 20 | 1.42 | 1.59 | 1.36 | agree |
| rj_ps_rms (estimate, next section) | ≤ 12 | 5.8 | 8.4 | 3.5 | jitter |
| gain through the bias generator against Kvco (V9, own row gain_split) | ≤ 5 % | 0.17 % | 0.22 % | 0.08 % | jitter |
| offset_ps, 30 mismatch seeds (tt only) | ≤ 150 | 0.8 to 38.6 | | | pump |
| up/dn match at vwlo, vwhi, worst seed (D1) | ≤ 10 % | 8.5 % | | | pump |
| replica swing error at the window ends, worst seed (D1) | ≤ 5 % | 0.76 % | | | pump |
| Icp at vpre over the 30 seeds | | 20.1 to 32.3 µA | | | pump |
| drift_mv with hold = 1 (D3) | ≤ 5 | 0.0076 | 0.032 | 0.067 | hold |
| miscounts at 1.2 × the ring's highest frequency (D12) | 0 | 0 | 0 | 0 | divck |
| wrong-way periods over the 14 adjacent ratio changes launched at fdiv's fall (R11) | 0 | 0 | 0 | 0 | divhop |
| near_lo sets above vwlo / near_hi sets below vwhi (D4) | 15–60 mV | 41.5 / 35.2 mV | 46.2 / 40.4 mV | 40.5 / 33.4 mV | win |
| win power / charge on vctrl at each ref edge | ≤ 100 µW / ≤ 1 fC | 11.8 µW / 0.064 fC | 8.4 µW / 0.064 fC | 17.3 µW / 0.040 fC | win |
| shortest gated-clock pulse, % of period, toggling and power-up cases (D6, V7) | ≥ 45 | 45.81 | 46.85 | 45.99 | gate |
| clk_out pulses while the gate must be closed, four power-ups after a stopped ring (V7, own row gate_power_up) | 0 | 0 | 0 | 0 | gate |
| duty at clk_out0 | 45–55 % | 48.5 | 48.5 | 48.6 | gate |

Every bench simulates the extraction of each drawn leaf that it holds. The shortest gated-clock
pulse comes from the power-up case with the smaller d2s (45.8 % at tt against 46.6 % before it was
redrawn), while the toggling case's shortest pulse is 47.1 % or more. The model's bandwidth
spreads by at most 1.20:1 over N within a corner, because the pump's current
follows the ring's tail current (D5), and by 2.2:1 over the corners, where Icp at vpre moves from
16.4 to 43.9 µA. The model's s-domain cross-check reads 2 to 6 % narrower than its modulation
measure, the pump's sampling lag (D9). band_hop_relock_us is the lock detector's least time
(settle plus two windows), because the loop acquires inside its first two windows.

## Agreement of the model with the transistor loop

The agree bench gives the model, fitted at the corner, and the whole transistor deck the same two
steps in one transient from a locked start at N = 14 in N = 15's band: a reference phase step of
Tref/8, then the ratio step 14 → 15 launched at fdiv's fall by a kit flip-flop. Each run lasts until
the model's responses have stayed within 5 % of each step (`model/README.md`, section "Agreement
with the transistors"). `doc/plots/agree.png` shows both loops at ss_hot in the CI run. Every
figure below is from the CI run, the transistor loop on the vco's extraction against the model
fitted from it, with ref at 1 ns edges and 100 fF on fdiv.

| quantity | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| band (N = 15's) | | 3 | 5 | 1 |
| ring in the macro against the ring bench at the start (`level_pct`) | | +0.10 % | +0.02 % | −0.02 % |
| largest difference before the step (`start_err_ps`) | | 4.1 ps | 1.9 ps | 2.4 ps |
| agree_phase: worst difference, at reference edge | ≤ 20 % | 3.35 %, 30 | 6.74 %, 38 | 1.59 %, 6 |
| phase at the request edge, model / transistors | | 63.4 / 44.0 ps | 70.2 / −2.5 ps | 60.2 / 64.4 ps |
| agree_freq: worst difference, in reference cycle | ≤ 20 % | 1.42 %, 62 | 1.59 %, 117 | 1.36 %, 41 |
| first fdiv period of N = 15 (request at edge) | | 50 (49) | 63 (62) | 39 (38) |
| transient: reference edges, time steps | | 95, 78,941 | 120, 98,961 | 73, 61,960 |

The transistors' phase at the request edge differs from the model's by −19 ps at tt, −73 ps at
ss_hot and +4 ps at ff_cold. The model leaves out the ref input stage, the fdiv drivers and the
drawn pump's net charge at aligned edges, which sets the transistor loop's static phase
(`doc/notes/static-phase-drawn-pump.md`). The transistors' fdiv periods counted 14 up to the launch
and 15 from the next period at every corner.

## Random jitter (estimate)

The jitter bench estimates the random jitter at 960 MHz from the ring's impulse sensitivity
functions (36 charge kicks in one transient at the lock point), the ring's device noise from .noise
at 16 instants of the cycle, and the pump's, the filter resistor's and the bias generator's noise at
the lock point, all shaped by the model's closed loop at N = 15 and integrated from 10 kHz to
32 MHz (`doc/notes/jitter-estimate.md`, `doc/notes/jitter-drawn-vco.md`). Every deck holds the
vco's extraction. ngspice has no periodic noise analysis, so every figure in this table is an
estimate, from the CI run. The bias generator's share uses the ring's gains from
vbn and vbp, each from steps either side of the lock point, and their sum through the generator
is checked against Kvco (row gain_split).

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| rj_ps_rms (total) | ≤ 12 ps | 5.8 | 8.4 | 3.5 |
| ring share | | 4.7 | 6.9 | 2.9 |
| filter resistor share | | 2.9 | 4.1 | 1.7 |
| bias generator share | | 1.7 | 2.4 | 1.0 |
| k_vbn / k_vbp at the lock point | | 0.75 / −2.90 GHz/V | 0.27 / −3.14 GHz/V | 0.93 / −2.25 GHz/V |
| gain through the generator / Kvco | | 3.37 / 3.37 GHz/V | 3.33 / 3.34 GHz/V | 2.81 / 2.81 GHz/V |
| pump share | | 0.5 | 0.6 | 0.4 |
| ring, free-running, at 1 MHz offset | | −93.6 dBc/Hz | −91.9 dBc/Hz | −95.5 dBc/Hz |
| bias generator, referred to vctrl through the ring's frequency, 32 MHz / 1 MHz | | 2.6 / 3.2 nV/√Hz | 3.5 / 3.6 nV/√Hz | 2.0 / 3.2 nV/√Hz |

The row is met at every corner, with 3.6 ps to spare at ss_hot, the corner with the lowest pump
current and bandwidth. On the extraction the ring locks 22 to 41 mV lower than on the schematic,
with a Kvco 7 to 10 % lower and more pump current, so every share falls. The ring's share is still
the largest, above the architecture's 4 ps budget for it, and the filter resistor's share is 4.1 ps
at ss_hot against its 4 ps. The estimate leaves out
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
| worst setup slack, slow and fast corners (row flow_setup) | ≥ 0 ns | 0.0882 ns |
| worst hold slack (row flow_hold) | ≥ 0 ns | 0.0764 ns |
| violations of the kit's KLayout DRC deck, its main rules (row flow_drc) | 0 | 0 |
| LVS errors, the kit's KLayout deck (row flow_lvs) | 0 | 0 |
| die / core / cell area | | 126,811 / 101,810 / 51,955 µm² |

The DRC figure leaves out the deck's density rules, which judge a filled chip, and its extra
(maximal) rules, which took longer than the flow and were run once by hand on an earlier layout,
with no finding.

The firmware bench steps the C11 firmware (`fw/`) through ctypes against `rr_ctrl` in Icarus,
closed around the model fitted at tt: power-up, the band table, each ratio N = 8..15 with its lock
confirmed and the model's output checked against N·fref, and recovery from each STATUS error flag.
CI run: failures 0 (row firmware_failures), 8 ratios locked (row firmware_ratios), 24 confirmations
within 0.120 % of N·fref.

## Bias generator

The `bias_noise` bench refers the noise at vbn to vctrl through vbn's own gain from vctrl, the
measure of the architecture's budget, with the drawn vco's extraction. Its figures come from
`signoff sim signoff/rollingrate.toml bias_noise` runs of the committed bench at 2dc576b on
2026-12-22 (the bench has no row, so the CI run does not run it). The drawn vco has one supply, so
the power in the table is the generator's and the ring's standing current together, at the
operating point, and the generator's 3 mW budget can no longer be read alone.

| figure | budget | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| white noise (32 MHz) | ≤ 8 nV/√Hz | 6.50 | **9.77** | 4.74 |
| noise at 1 MHz | ≤ 20 nV/√Hz | 15.2 | 18.5 | 13.3 |
| vco power at the operating point, in the lock region / at vwlo | | 7.30 / 10.91 mW | 4.80 / 7.12 mW | 12.01 / 17.73 mW |
| tracking bandwidth, its peaking | ≥ 10 × the loop's | 85 MHz, 2.2 dB | 44 MHz, 0.5 dB | 136 MHz, 4.7 dB |

The jitter bench refers the same noise through the ring's frequency, where vbp follows vctrl and part
of vbn's noise cancels, and reads it two to three times lower (previous section).

## Layout

Every analog leaf is drawn in Magic by its own script, `layout/NAME.tcl` (`make layout`), with the
kit's device generators and explicit wires, and the kit's standard cells inside a leaf are placed
from the kit's own layout. Each leaf signs off alone in `signoff/NAME.toml`: no DRC error in the kit's
deck, an LVS match against `analog/lvs/NAME.spice` (the schematic without its estimated wire loads),
a capacitance-only extraction, and its own row at tt, ss_hot and ff_cold on that extraction. The
models configuration simulates each leaf's extraction, with parallel fingers and MIM units merged
(`make extract`), in every bench that holds it. The figures below are from `signoff run
signoff/NAME.toml` in the CI run.

| leaf | own row on the extraction | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|
| pfd | up / dn pulse at zero phase error | 150–300 ps | 221.0 / 219.6 ps | 273.8 / 279.8 ps | 169.4 / 169.1 ps |
| pfd | up and dn widths apart | ≤ 20 ps | 1.4 ps | 6.0 ps | 0.3 ps |
| cp | up/dn match at vwlo / vwhi (D1), driven by the drawn pfd | ≤ 10 % | 0.71 / 0.80 % | 1.91 / 4.23 % | 3.66 / 0.23 % |
| lf | zero 1/(2πR·C1) against the schematic's | ±10 % | 0.25 % | 0.22 % | 0.27 % |
| lf | vctrl − vpre 384 reference cycles after hold, worse window end (P3) | ≤ 1 mV | 0.039 mV | 0.180 mV | 0.012 mV |
| d2s | ck's duty at 1.2 × the ring's top, four buf_16 with 0.5 pF each | 45–55 % | 50.7 % | 51.1 % | 47.6 % |
| div | miscounted ratios at 1.2 × the ring's top (D12), periods judged | 0, ≥ 24 | 0, 24 | 0, 24 | 0, 24 |
| win | near_lo / near_hi threshold inside the window (D4) | 15–60 mV | 41.7 / 35.1 mV | 46.7 / 41.1 mV | 40.7 / 34.1 mV |
| vco | band 7 at the window's fast end, with d2s and div as its load | ≥ 960 MHz | 2398.1 MHz | 1724.2 MHz | 3470.0 MHz |

d2s and div are tested at 1.2 times the ring's top at each corner as the vco's own bench read it
before d2s's converter grew (2403.8, 1728.1 and 3478.7 MHz in the CI run of f5bc9f7), at 2884.5,
2073.7 and 4174.5 MHz. With the larger converter as its load the ring's top is now 0.2 to 0.3 %
lower, so the test frequencies stand a little above 1.2 times it.

| leaf | size | area | budget | wiring on the extraction |
|---|---|---|---|---|
| pfd | 34.5 × 34.1 µm | 1,176 µm² | 1,500 µm² | 135 fF |
| cp | 47.2 × 52.4 µm | 2,470 µm² | 2,500 µm² | 357 fF |
| lf | 268.4 × 400.4 µm | 107,467 µm² | 108,000 µm² | 1,200 fF |
| d2s | 41.7 × 68.3 µm | 2,846 µm² | 3,000 µm² | 423 fF |
| div | 59.3 × 28.7 µm | 1,702 µm² | 3,000 µm² | 232 fF |
| win | 35.1 × 39.7 µm | 1,393 µm² | 1,500 µm² | 140 fF |
| vco | 176.5 × 162.2 µm | **28,633 µm²** | 12,000 µm² (stretch) | 4,411 fF |

Three leaves needed more than a drawing to meet their rows on the extraction. The converter in d2s
did not toggle at 1.2 times the ring's top once its nodes carried their wiring, so it gained larger
first stages and coupling capacitors and a third stage with its own cross-coupled pair, which
carries the ck, ckd and gate drivers. That left it at 3,834 µm², and a second drawing (tracks at
0.52 µm, the channels closed up, the rows rearranged) brought it to 2,846 µm² with the schematic
unchanged (`doc/notes/d2s-layout.md`). The divider's first 2/3 cell miscounted every odd ratio until it was
drawn as a standard cell, with each stage's PMOS over its NMOS, which took its flip-flops' wiring
from 73 to 24 fF (`doc/notes/div-layout.md`). The PFD's reset capacitor was shrunk from 1 × 1 µm to
0.74 × 0.34 µm, because the drawn reset loop had lengthened the pulse to 358 ps at ss_hot
(`doc/notes/pfd-layout.md`).

### Macro

`layout/pll_top.tcl` places the drawn leaves and the kit cells of `pll_top` (ref's input stage,
fdiv's two drivers and the four buf_16, from the kit's own layouts), wires the top's nets
explicitly and labels the pins on metal at the macro's edge (`doc/plots/macro_layout.png`,
`doc/notes/pll_top-layout.md`). The filter's MIM array fills the left of the macro, and its Metal5
sheet, the vdd bottom plate of every unit, lies over the pfd, the divider, fdiv's drivers and part
of the vco, which stop at Metal4. Every signal pin is on the east edge, clk_out0..3 side by side,
and the supplies are two 4 µm rings (vss outside) strapped into every leaf. ckp and ckn run from the
vco to d2s as a matched pair of equal length on the same layers, and vctrl's top wiring is 21 fF,
away from ck. `signoff/pll_top.toml` signs the macro off: no DRC error in the kit's deck, an LVS
match against `analog/lvs/pll_top.spice`, the LEF that Magic writes (`make lef`,
build/layout/pll_top.lef, each pin with the direction of its pin symbol in `analog/pll_top.sch` and
its use), its area and its standby power on the extraction.

| macro | limit | figure |
|---|---|---|
| size | | 383.3 × 434.4 µm |
| area | ≤ 170,000 µm² | 166,500 µm² |
| MIM area (`layout/mim_area.py`) | | 100,564 µm², 57.5 % of MIM.gR's 174,800 µm² a chip |
| standby power, en = 0, hold = 1, ref at 64 MHz, extraction, 10 GΩ shunt on every node (row standby_power, tt) | ≤ 10 µW | 7.97 µW |

The kit recommends at most 174,800 µm² of MIM on a chip (rule MIM.gR, which its main DRC deck does
not run). One macro holds 100,564 µm², so a chip stays within the recommendation with one macro,
and a chip with a macro in every one of n tiles holds n times that: 16 tiles would place 1.61 mm²,
9.2 times the recommendation. The gain calibration of the architecture's next step is the way to a
smaller C1.

The top's own wires enter the benches as pll_top's `cparasitic` values, each the macro's extracted
capacitance on the net less the leaves' own (`layout/wire_loads.py` after `signoff extract` of the
macro and of every leaf, at b6afaef). With the redrawn d2s the macro at efd7768 gives the last
column, at most 1.7 fF from the values that the benches hold, which were not changed.

| net | estimate before | extracted, in the benches (b6afaef) | extracted at efd7768 |
|---|---|---|---|
| vctrl | 30 fF | 21.3 fF | 21.3 fF |
| ckd | 20 fF | 1.4 fF | 2.3 fF |
| fdiv | 30 fF | 23.3 fF | 21.6 fF |
| ck | 40 fF | 11.0 fF | 9.3 fF |
| near_lo, near_hi | 20 fF each | 3.7, 3.9 fF | 3.7, 3.9 fF |
| refb | 20 fF | 42.1 fF | 42.1 fF |
| fdivp | 10 fF | 59.2 fF | 59.3 fF |

refb and fdivp are long because the vco stands between the divider and the PFD. The ring's own
nodes gain 7 to 17 fF in the macro over the vco's extraction alone (its first stage lies under the
filter's sheet), which the benches, simulating the leaf's extraction, do not see.

## What was run and what was not

Run in the CI run of efd7768, at tt, ss_hot and ff_cold, with every drawn
leaf's extraction in every bench that holds it: the osc bench at 18 supply and temperature
conditions a corner, the loop bench (tt: the full acquisition from vpre in the model's band; ss_hot
and ff_cold: the two runs) and the agree bench, both with ref at 1 ns edges and 100 fF on fdiv, the
model bench with its block fits, the jitter bench, the hold, divck, divhop, gate, win, standby and
release benches, and the pump bench over 30 mismatch seeds at tt. Also run: the logic bench at tt
(the reset test and 24 cocotb cases of `rr_ctrl` in Icarus closed around the model fitted at tt, and
at −40 and 125 °C for the ring alone), the firmware bench, the flow bench, and the planted faults of
the models configuration (`cp_tail_mismatch`, MN1 widened in the schematic and the drawing alike,
caught by pump_offset; `lf_c1_small`, C1 drawn at C2's size, caught by peaking;
`logic_hold_with_gate`, the watchdog raising hold at the trip, caught by logic_failures). Beside it,
`signoff run signoff/NAME.toml` ran each drawn block's DRC, LVS, extraction, rows and planted fault
(the seven leaves and `pll_top`, whose LEF passed its check). `make rtl-test` (the logic's unit
testbenches, Verilator lint, Yosys synthesis), `make extract` and `make lef` ran before them.
After the CI run, `signoff run --release` on the same clone ended in SIGNOFF PASS for the models
configuration and for each drawn block's.

The loop rows were not simulated on the macro's own extraction: every transistor bench of the
models configuration holds each drawn leaf's extraction with the top's wires as lumped capacitances
to ground, so the coupling between the top's nets is left out of them.

Run after the CI run: `make crossings` at 35aa549 (each block's own bench at the five crossings on
the extraction, the pump's mismatch seeds left out, `doc/crossings.md`). At ss_cold the divider and
d2s miscount every ratio at 2041.8 MHz, the gate bench's toggling case at 960 MHz has a 33.3 % pulse
and the pump bench finds no operating point (review finding C4, open); every other crossing meets
its rows. Not run: the ref-edge decks on the extraction,
antenna rules on any layout, and the flow's DRC density and extra rules on
the final layout. The benches simulate each leaf's own extraction, so the 7 to 17 fF that the
ring's nodes gain in the macro are not in them. The jitter figures are estimates from impulse
sensitivity and .noise, never from a noisy transient, and their decks do not hold win. The
bias_noise bench ran only as `signoff sim` on the committed bench, on the vco as drawn then, which
has not changed. The block powers of the architecture's budget are not measured one by one by a
committed bench, except the vco's (jitter bench, ring and bias generator together), the
converter's and buffers' (gate bench), the pump's (pump bench) and win's (win bench). The pump's
offset figure moves by up to some tens of picoseconds with the time step
(`doc/notes/pump-offset-timestep.md`).

## Known limits

- The vco draws 6.70 mW at the tt lock point against the ring's and the bias generator's 3 mW
  budgets together (8.09 mW at ff_cold), the price of the ring's four copies and their lower phase
  noise; the loop's power row is met with 11.31 mW at tt.
- The bias generator's white noise is 9.77 nV/√Hz at ss_hot against its 8 nV/√Hz budget, on the
  extraction (9.06 on the schematic).
- The sign-off took 272.9 CPU-minutes and 44.8 min on 8 cores in the CI run, against 200 and 45
  (`.ci/run` 47.9 min in all); the agree and loop benches take about 60 CPU-minutes each, and a
  time step cost 15.7 ms at tt where it cost 13.9 ms in the CI run of b6afaef
  (`doc/notes/run-time-budget.md`).
- A band search holds vctrl at vpre for 6 µs before its first count (N1), and a near tie between the
  last two bands costs two counts of 384 cycles (13.9 µs) more, so a relock takes up to 26.7 µs to
  lock, a hop to a ratio with no table entry 26.5 µs and a calibration 73.1 µs at tt, where N = 10
  and N = 13 meet a near tie (logic bench, RTL around the model; `doc/notes/logic-band-tie.md`).
- The standby figures hold only with a shunt on every node that holds the stopped divider's
  dynamic nodes near ground; left nearer to their own leakage, the macro fails standby_power at tt and
  ff_cold (Macro pins).
- The osc deck's convergence with the standby footers of d2s rests on a node shunt whose value was
  chosen by trial (`doc/notes/osc-d2s-footer-op.md`, `doc/notes/osc-extraction-start.md`).
- The drift case of the logic bench (table built on the −40 °C ring, loop warmed to 125 °C) keeps
  its band and lock, because the tt ring drifts 14 to 18 % at vpre, so the logic's relock on a
  near-edge flag is covered only by the near-edge case, which scales the ring by 2.52.
- One macro holds 100,564 µm² of MIM, 57.5 % of the kit's recommendation for a whole chip
  (MIM.gR), so only one macro fits a chip within it until C1 shrinks.
- The shortest gated-clock pulse is 45.8 % of the period at tt against the 45 % row, in the gate
  bench's power-up case with the redrawn d2s.
- At the ss_cold crossing (ss, 1.14 V, −40 °C), outside the sign-off corners, the divider and d2s
  miscount every ratio at 1.2 times the ring's top and the gated clock shows a 33.3 % pulse in the
  gate bench's toggling case at 960 MHz (`make crossings` at 35aa549, review finding C4, open).
