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

RESULTS_TABLE

## Commands

The main job, the locked transistor loop at tt (band search, lock at N = 15, `docs/plots/lock.png`):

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

- `docs/datasheet.md`: the figures per corner.
- `docs/review.md`: each design-review finding, the test or run that covers it, and its state.
- `docs/notes/`: each design failure met, with its cause and fix.
- `rtl/README.md`: rules for the logic still to be built.
