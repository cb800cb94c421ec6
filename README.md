# rollingrate

rollingrate is a per-tile clock PLL for the compute tiles of a many-core accelerator, in IHP SG13G2
1.2 V CMOS: an integer-N charge-pump PLL that multiplies a 64 MHz reference to 512–960 MHz in
64 MHz steps (N = 8..15), from 1.14 to 1.26 V and −40 to 125 °C. Its oscillator is a self-biased
(Maneatis) ring of symmetric-load differential cells with a replica-feedback bias. The differential
charge pump takes its current from the same Vbn, so the loop gain follows N only a little: over
N = 8..15 the model's bandwidth spans 2.67 to 3.10 MHz at tt, 2.01 to 2.19 MHz at ss_hot and 3.61
to 4.33 MHz at ff_cold, at most 1.20 to 1 within a corner, while it spreads 2.2 to 1 over the
corners (model bench, fitted from the extraction, CI run of efd7768). Eight bands, chosen by a band
search with the filter held at a preset, cover the range at every corner.

The whole analog loop is on transistors, with the drawn vco's extraction in it, and locks at
960 MHz at every corner. An edge-by-edge model, fitted from block simulations at each corner, gives
the loop's bandwidth, peaking and hops, and a jitter bench estimates the random jitter from impulse
sensitivity functions and device noise: 8.4 ps rms at the worst corner against the 12 ps row. The
model follows the whole transistor loop through a reference phase step and a ratio step within 5 %
of each step at every corner. The control logic
`rr_ctrl` (`rtl/`) is written in SystemVerilog, checked by its own testbenches and a reset test in
Icarus, closed around the model in a cocotb bench, and routed by the kit's stock OpenROAD flow with
no negative slack at its slow and fast corners. The macro is rated for ref edges as slow as
1 ns and 100 fF on fdiv, and the loop bench runs at those ratings. Its standby figures (en = 0)
hold only with the benches' shunt to ground on every node, which holds the stopped divider's dynamic
nodes near ground; left nearer to their own leakage, the macro misses the standby_power row at tt and
ff_cold (`signoff/pending`). Each block's own bench has also been run on the extraction at five crossings of the
corners (`doc/crossings.md`): at ss_cold (ss, 1.14 V, −40 °C) the divider and d2s miscount at 1.2
times the ring's top, the gated clock has a 33 % pulse and the pump bench does not converge (review
finding C4, open). The firmware (`fw/`, C11) drives the logic's registers as a tile's software
would: a state machine that never blocks, stepped one bus access at a time against `rr_ctrl` and
the model in a cocotb bench. Every analog leaf (`vco`, `pfd`, `cp`, `lf`, `d2s`, `div`, `win`) is
drawn in Magic by its own script, `layout/NAME.tcl`, and signs off on its own in
`signoff/NAME.toml` (DRC clean in the kit's deck, an LVS match and its own row on its extraction
at three corners). Their capacitance-only extractions stand in every bench of the sign-off. The
macro, `pll_top`, is assembled from the drawn leaves and the kit's own cell layouts by
`layout/pll_top.tcl`, with its LEF (`make lef`), and signs off in `signoff/pll_top.toml`; its top
wires enter the benches as the wire loads that its extraction gives. `signoff/pending` lists all
that is not built or not met yet.

## Block diagram

```
                 up,upb              vctrl                         ckp,ckn           ck (gated)
 ref -->[ pfd ]-------->[ cp ]---+---------->[ vco = bias + ring ]------->[ d2s ]--+-->[ 4 x sg13g2_buf_16 ]--> clk_out[3:0]
          ^  ^  dn,dnb   ^  ^    |                ^        ^ band[2:0]    ^    ^   | ckd               (0.5 pF each)
          |  hold        |  +--vbn,vbp (bias)     en       |          clk_en  en  |
          |              |       [ lf ] R, C1, C2 to VDD; ladder vwlo/vpre/vwhi;  |
          |                             hold ties vctrl to vpre                   |
          |                      [ win ] vctrl against vwlo, vwhi at ref's fall   |
          |                             --> near_lo, near_hi                      |
          | fdiv                                                                  |
          +--------------[ div: 3 x TSPC 2/3, N = 8 + p ]<------------------------+
                                  ^ p[2:0]
```

Blocks (one xschem schematic each in `analog/`, netlisted by `make netlist`): `pfd`, `cp`, `lf`,
`bias`, `ring`, `d2s`, `div`, and `win`, two comparators that flag vctrl near either end of the
control window for the logic. `vco` holds `bias` and `ring`. The leaves `vco`, `pfd`, `cp`, `lf`,
`d2s`, `div` and `win` are drawn (`make layout`), the benches simulate their extractions
(`make extract`), and `pll_top`, the level above, is included by the benches and drawn from the
leaves (`make lef`, `doc/plots/macro_layout.png`).
Inside `pll_top`, ref reaches the PFD and `win` through an input stage of kit cells, and the divider's
output drives the PFD and the fdiv pin through separate cells, so neither the source's edge nor the
pin's load moves the lock point.
The control window is declared once, in `analog/window.spice`. The bias generator passes vctrl
itself to the ring's loads as vbp and sets vbn with its replica, and the pump runs at three times
the current of the first cut (about 25 µA at vpre at tt) into a filter of R 1.93 kΩ, C1 140 pF and
C2 7.2 pF. Every ring device is four parallel copies of the first cut's (6 dB less phase noise at
the same frequencies; the drawn vco draws 6.7 mW at the tt lock point, ring and bias generator
together), and the divider's 2/3 cells keep two TSPC flip-flops and a latch each.
The model is in `model/` (its page is `model/README.md`), and the search and lock timing that it
shares with the logic is declared in `rtl/rr_timing.svh`. The logic's manual, with its blocks,
sequence and register table, is `rtl/README.md`.

## Results

Every drawn leaf is simulated from its capacitance-only extraction in every bench that holds it
(kind "extraction" below), with the macro's extracted top wires as lumped capacitances to ground, so
the coupling between the top's nets is left out. The
other kinds are a figure of the fitted model, an RTL simulation, the routed logic's reports, or an
estimate, as the table says. The figures come from the sign-off run of commit efd7768 that
`.ci/run` made on a clean clone on 2026-12-23 (`signoff run signoff/rollingrate.toml`: 44.8 min
and 272.9 CPU-minutes on 8 cores, the whole of `.ci/run` 47.9 min), which ended in SIGNOFF PASS,
and from `signoff run signoff/NAME.toml` of each drawn block beside it (SIGNOFF PASS for every
one). "Worst" is
over the corners tt, ss_hot and ff_cold, and the oscillator
rows over 1.14/1.26 V and −40/27/125 °C at each. The loop ran a full acquisition at tt (from vpre in
the band of the model's band search) and the specification's two runs (the model's settling run,
then the transistor loop started in lock) at ss_hot and ff_cold, with ref at its rated 1 ns edges
and 100 fF on fdiv. `doc/datasheet.md` gives every corner.

| row | limit | worst | where | bench, kind |
|---|---|---|---|---|
| range_low | ≤ 512 MHz | 366.6 MHz | ff_cold, 125 °C, 1.26 V | osc, extraction |
| range_high | ≥ 960 MHz | 1654.6 MHz | ss_hot, 27 °C, 1.14 V | osc, extraction |
| band_overlap | ≥ 10 % | 46.8 % | ff_cold, 125 °C, 1.26 V | osc, extraction |
| lock_typical, lock_corners | 1 | 1 at every corner | all | loop, extraction |
| spur (stretch −35) | ≤ −32 dBc | −71.0 dBc | tt | loop, extraction |
| tie | ≤ 20 ps p-p | 5.7 ps | ff_cold | loop, extraction |
| static_phase (fdiv − ref at the pins) | ≤ 150 ps | −53.1 ps, fdiv leading | ss_hot | loop, extraction |
| power | ≤ 14 mW, tt | 11.31 mW | tt | loop, extraction |
| pump_offset | ≤ 150 ps, 30 seeds | 38.6 ps | tt | pump, extraction |
| bw_low, bw_high | 1.5–5 MHz | 2.01 to 4.33 MHz | ss_hot, ff_cold | model, fitted from the extraction |
| peaking | ≤ 3 dB | 1.97 dB | ss_hot | model, fitted from the extraction |
| hop_settle | ≤ 3 µs | 1.11 µs | ss_hot | model, fitted from the extraction |
| band_hop (stretch) | ≤ 8 µs | 1.76 µs | all | model, fitted from the extraction |
| agree_phase, agree_freq | ≤ 20 % | 6.74 %, 1.59 % | ss_hot | agree, model against the extraction |
| jitter | ≤ 12 ps rms | 8.4 ps (5.8 at tt, 3.5 at ff_cold) | ss_hot | jitter, estimate on the extraction |
| gain_split (own row, V9) | ≤ 5 % | 0.22 % | ss_hot | jitter, extraction |
| logic_failures, logic_hops, logic_refstop | 0, ≥ 14, 1 | 0, 14, 1 | tt | logic, RTL around the model |
| logic_reset | 0 unknown outputs | 0 | | logic, RTL |
| hold_drift (own row, D3) | ≤ 5 mV | 0.067 mV | ff_cold | hold, extraction |
| div_count (own row, D12) | 0 miscounts | 0 | all | divck, extraction |
| div_hops (own row, R11) | 0 wrong-way periods | 0 over the 14 adjacent changes | all | divhop, extraction |
| gate_pulse (own row, D6, S3, V7) | ≥ 45 % | 45.8 % | tt | gate, extraction |
| gate_power_up (own row, V7) | 0 pulses | 0 | all | gate, extraction |
| standby_power (own row, V8; stretch at every corner) | ≤ 10 µW at tt | 8.38 µW (9.32 at ff_cold) with a 1 GΩ shunt on every node; fails with a weaker shunt or none | tt | standby, extraction |
| release_count (own row, V8) | ≤ 0.5 fdiv edge | 0.093 edge | ss_hot | release, extraction |
| win_lo_threshold, win_hi_threshold (own rows, D4) | 15–60 mV inside the window | 40.5 to 46.2, 33.4 to 40.4 mV | all | win, extraction |
| win_power, win_kick (own rows) | ≤ 100 µW, ≤ 1 fC | 17.3 µW, 0.064 fC | ff_cold, ss_hot | win, extraction |
| firmware_failures, firmware_ratios | 0, ≥ 8 | 0, 8 | tt | firmware, RTL around the model |
| flow_setup, flow_hold | ≥ 0 ns | 0.0882 ns, 0.0764 ns | slow and fast Liberty | flow, routed logic |
| flow_drc, flow_lvs | 0, 0 | 0, 0 | | flow, routed logic |
| vco_fmax (own row, `signoff/vco.toml`) | ≥ 960 MHz | 1724.2 MHz | ss_hot | vco, extraction |
| the leaves' own rows (`signoff/NAME.toml`: pfd, cp, lf, d2s, div, win) | the datasheet's Layout section | met at every corner | all | leaf benches, extraction |
| d2s_area (architecture's budget) | ≤ 3000 µm² | 2846 µm² | | d2s, layout |
| pll_top_area, standby_power of the extracted macro (`signoff/pll_top.toml`) | ≤ 170000 µm², ≤ 10 µW | 166501 µm², 7.97 µW with a 10 GΩ shunt on every node | tt | pll_top, layout and extraction |
| vco_area (stretch) | ≤ 12000 µm² | 28633 µm² (missed) | | vco, layout |

The planted faults of the models configuration are caught by pump_offset (the pump's tail widened
in schematic and drawing), peaking (C1 drawn at C2's size) and logic_failures (the watchdog raising
hold at the trip, together with closing the gate). Each drawn block catches its planted layout
fault by LVS. The run-time budget is met in wall time (44.8 of 45 minutes on 8 cores) and missed
in CPU-minutes (272.9 against 200), and the architecture's budgets for the vco's area and power,
the ring's and the filter resistor's jitter shares and the bias generator's noise are missed. All
stand in `signoff/pending` with their figures, beside every row not built yet. `signoff run
--release` was tried on the clean clone of efd7768 after the CI run and ended in SIGNOFF PASS for
the models configuration (42.2 min, 253.2 CPU-minutes) and for every drawn block's.

Plots: `doc/plots/tuning.png` (the eight bands at seven points across the window at tt, osc bench
on the extraction, `make tuning`), `doc/plots/lock.png` (vctrl and the ref-to-fdiv phase from hold
release at tt, loop bench on the extraction, CI run of efd7768), `doc/plots/agree.png` (the model
against the transistors on the phase step and the ratio step at ss_hot, agree bench on the
extraction, CI run of efd7768), `doc/plots/lock_behav.png` (the behavioural reference deck),
`doc/plots/gate.png` (the clock gate opening and closing, gate bench, schematic),
`doc/plots/phase_noise.png` (output phase noise by source at tt, jitter bench on the extraction,
estimate, `make phase-noise`), `doc/plots/vco_layout.png` (the drawn vco, `make layout-png`), `doc/plots/macro_layout.png` (the assembled macro, `make macro-png`) and
`doc/plots/logic_layout.png` (the routed logic, `make flow`).

## Commands

The main job, the locked transistor loop at tt (the model's band search, then the acquisition from
vpre and the lock at N = 15 on transistors, `doc/plots/lock.png`):

    make loop

The tests (what `.ci/run` runs): netlists current, unit tests, the logic's testbenches
(`make rtl-test`: Icarus, Verilator lint, Yosys synthesis), the behavioural reference loop, the
corner guard, the drawn leaves and their extractions (`make extract`) and the macro with its LEF
(`make lef`), then the whole sign-off with its CPU-minutes and wall time and, beside it, each drawn
block's own sign-off (`signoff run signoff/NAME.toml` for the seven leaves and `pll_top`):

    make test

`make loop CORNER=ss_hot` and `make model CORNER=ss_hot` run another corner, `make agree` runs the
agree bench at one corner and draws `doc/plots/agree.png`, and an unknown corner
(e.g. `nokit`) is refused with the list of known ones. `make phase-noise` writes
`doc/plots/phase_noise.png` from the jitter bench at tt, `make tuning` the tuning curves and
`make div-margin` runs the divider alone above its rated frequency. `make crossings` runs each
block's own bench at the five crossings and writes `doc/crossings.md`, and `make ref-edge` and
`make ref-edge-loop` show how far the ref edge moves the lock point (none part of CI). `make fw` builds
the firmware library, as the firmware bench and the unit tests do for themselves (its manual is
`fw/README.md`). `make layout` draws every leaf into build/layout/NAME.gds, `make extract` extracts
them for the benches (every bench target runs it first), `make lef` assembles the macro and writes
build/layout/pll_top.lef, `make layout-png` and `make macro-png` draw the vco's and the macro's
pictures, and `make flow` takes the logic through the OpenROAD flow and draws
`doc/plots/logic_layout.png`.

The project needs `signoff`, its sign-off command, on PATH, with ngspice, xschem, Magic, Netgen,
KLayout (and `PYTHON_EXE`, a Python with its `klayout` module), OpenROAD with its flow under
`FLOW_HOME`, Icarus, Verilator, Yosys (with `read_slang`), gcc and the IHP SG13G2 kit under
`PDK_ROOT`. `signoff run signoff/rollingrate.toml` ends with one verdict line: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which CI prints. At efd7768 the models configuration and every drawn block's
end in SIGNOFF PASS, and the pending list holds the architecture's budgets that are missed and the
work not built yet. The Python packages (numpy, matplotlib, pytest, cocotb) come from PyPI into the
project's venv (build/venv), which every make target that runs Python makes where it is
missing, so `make loop` and `make test` each do their own set-up on a fresh machine (with
python3-venv installed).

## Documents

- `doc/datasheet.md`: the figures per corner, each with the run that made it.
- `doc/design_review.rst`: each design-review finding, its failing case, severity, fix, the test or
  run that covers it, and its state.
- `doc/notes/`: each design failure met, with its cause and fix, and each redesign attempt.
- `model/README.md`: the edge-by-edge model and its fit.
- `doc/crossings.md`: each block's own bench at the five crossings of the corners (generated).
- `rtl/README.md`: the logic's manual, with its blocks, sequence, crossings and registers.
