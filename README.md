# rollingrate

rollingrate is a per-tile clock PLL for the compute tiles of a many-core accelerator, in IHP SG13G2
1.2 V CMOS: an integer-N charge-pump PLL that multiplies a 64 MHz reference to 512–960 MHz in
64 MHz steps (N = 8..15), from 1.14 to 1.26 V and −40 to 125 °C. Its oscillator is a self-biased
(Maneatis) ring of symmetric-load differential cells with a replica-feedback bias; its differential
charge pump takes its current from the same Vbn, so the loop gain does not follow N. Eight bands,
chosen by a band search with the filter held at a preset, cover the range at every corner.

This is the first cut: the whole analog loop on transistors, locked at 960 MHz. The logic, the
model, the firmware and the drawn oscillator come later (`signoff/pending` lists all that is not
built or not met yet).

## Block diagram

```
                 up,upb              vctrl                         ckp,ckn           ck (gated)
 ref -->[ pfd ]-------->[ cp ]---+---------->[ vco = bias + ring ]------->[ d2s ]--+-->[ 4 x sg13g2_buf_16 ]--> clk_out[3:0]
          ^  ^  dn,dnb   ^  ^    |                ^        ^ band[2:0]    ^    ^   | ckd               (0.5 pF each)
          |  hold        |  +--vbn,vbp (bias)     en       |          clk_en  en  |
          |              |       [ lf ] R, C1, C2 to VDD; ladder vwlo/vpre/vwhi;  |
          |                             hold ties vctrl to vpre                   |
          | fdiv                                                                  |
          +--------------[ div: 3 x TSPC 2/3, N = 8 + p ]<------------------------+
                                  ^ p[2:0]
```

Blocks (one xschem schematic each in `analog/`, netlisted by `make netlist`): `pfd`, `cp`, `lf`,
`bias`, `ring`, `d2s`, `div`; the levels above, `vco` and `pll_top`, are included by the benches.
The control window is declared once, in `analog/window.spice`.

## Results

All figures are on the schematic netlists with their estimated wire loads (nothing is drawn yet),
from the sign-off run of the committed tree that `.ci/run` made on a clean clone on 2026-12-20
(`signoff run signoff/rollingrate.toml`; 35 min for the rows, the three loop corners side by side;
the whole of `.ci/run` took 2439 s, 41 min, on 8 cores).
"Worst" is over the corners tt, ss_hot and ff_cold; the oscillator rows over 1.14/1.26 V and
−40/27/125 °C at each.

| row | limit | worst | where | bench |
|---|---|---|---|---|
| range_low | ≤ 512 MHz | 428.2 MHz | ff_cold, 125 °C, 1.26 V | osc |
| range_high | ≥ 960 MHz | 1787.2 MHz | ss_hot, 27 °C, 1.14 V | osc |
| band_overlap | ≥ 10 % | 47.8 % | ff_cold, 125 °C, 1.26 V | osc |
| spur (stretch −35) | ≤ −32 dBc | −68.8 dBc | tt | loop |
| tie | ≤ 20 ps p-p | 4.6 ps | tt | loop |
| static_phase | ≤ 150 ps | 79.0 ps | ss_hot | loop |
| power | ≤ 14 mW, tt | 5.99 mW | tt | loop |
| pump_offset | ≤ 150 ps, 30 seeds | 14.6 ps | tt, seed 4 | pump |
| lock_typical, lock_corners | 1 | 1 at every corner (lock 1.14 / 0.89 / 0.88 µs after hold release at tt / ss_hot / ff_cold, bands 3 / 5 / 1) | all | loop |
| hold_drift (own row, D3) | ≤ 5 mV | 0.060 mV | ss_hot | hold |
| div_count (own row, D12) | 0 miscounts | 0 (at 3142 / 2207 / 4653 MHz) | all | divck |
| gate_pulse (own row, D6, S3) | ≥ 45 % | 48.9 % | ff_cold | gate |
| bandwidth, peaking, hop, agreement, jitter, logic, firmware, flow | — | not built yet | — | pending |

The loop bench at each corner: 98.7–99.7 k time steps of 20 ps after release, 16.4–17.7 ms a step,
30–34 min a corner (`doc/notes/loop-step-cost.md`). `signoff/pending` lists every row not built.


Plots: `doc/plots/tuning.png` (the eight bands at tt, osc bench), `doc/plots/lock.png` (vctrl and
the ref-to-fdiv phase from hold release at tt, loop bench), `doc/plots/lock_behav.png` (the
behavioural reference deck), `doc/plots/gate.png` (the clock gate opening and closing, gate bench).

## Commands

The main job, the locked transistor loop at tt (band search, lock at N = 15, `doc/plots/lock.png`):

    make loop

The tests (what `.ci/run` runs): netlists current, unit tests, the behavioural reference loop, the
corner guard, then the whole sign-off:

    make test

`make loop CORNER=ss_hot` runs another corner; an unknown corner (e.g. `nokit`) is refused with the
list of known ones.

The project needs `signoff`, its sign-off command, on PATH, with ngspice, xschem and the IHP SG13G2
kit under `PDK_ROOT`. `signoff run signoff/rollingrate.toml` ends with one verdict line: only
**SIGNOFF PASS** is signed off. SIGNOFF OPEN means that everything that failed is on the pending list
(`signoff/pending`), which CI prints.

## Documents

- `doc/datasheet.md`: the figures per corner.
- `doc/design_review.rst`: each design-review finding, the test or run that covers it, and its state.
- `doc/notes/`: each design failure met, with its cause and fix.
- `rtl/README.md`: rules for the logic still to be built.
