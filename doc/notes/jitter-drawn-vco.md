# jitter: the bench on the drawn vco's extraction

Every deck of the jitter bench now holds the `vco` cell, which the models configuration simulates
from its merged capacitance-only extraction (`build/layout/vco_merged.spice`). The subcircuits
`ring` and `bias` are gone from the benches, so the decks that held one of them alone were changed.

## Decks

| deck | before | now |
|---|---|---|
| ring.sp | vco and d2s on one supply | vco and d2s, the converter on its own supply so the deck reads the vco's power |
| ring_gain.sp | ring alone, vbn and vbp from sources | vco with vbn and vbp held on its ports, vctrl at vbp and en high |
| ring_noise.sp | ring alone, its nine nodes, vbn and vbp held | vco with the same holds, vctrl at vbp and en high |
| pump_noise.sp | bias and cp | vco and cp, the ring held still (ckp and ckn tied to vdd, band 0) |
| bias_noise.sp, lf_ac.sp | | unchanged |

In ring_gain.sp and ring_noise.sp the bias generator still runs, but its outputs are overridden by
the sources on vbn and vbp, so its noise ends in them and stays out of the ring's share as before.
vctrl is driven at vbp's value because the enabled generator joins the two through a transmission
gate, and any other value would only push current between the sources. pump_noise.sp rests the
ring in the same way as the model's pump fit, so vbn and vbp come from the drawn generator with
the ring's gates as their load, and the pump current agrees with the fit's (see below).

The decks and the kick sources name inner nets as in the schematic (`xvco.xring.n2p`). When the
bench writes a run it renames them through `model.spice.vco_net`, so the same decks run on the
flat extraction (`xvco.xring_n2p`) and under `signoff sim --schematic`. The runs no longer include
`analog/vco.spice`, because the cells already contain `vco`, and the schematic's `ring` and `bias`
would otherwise stay available to a deck. A unit test checks that no jitter deck instantiates
either. `benches.jitter.linearity` reruns the finished deck and takes the node names of its kick
sources.

The drawn vco has one supply, so the ring's own power can no longer be read. `ring_mw` is replaced
by `vco_mw`, the supply power of ring and bias generator together, averaged over the whole cycles
from the fourth period to the first kick of the kicked run at the lock point. `f_forced_mhz` is
the frequency of the gain runs' centre point, with vbn and vbp held at their mean at lock, printed
beside `f_kicked_mhz`.

## Figures

Jitter bench, `signoff sim signoff/rollingrate.toml jitter --corner CORNER --out
build/jitter_CORNER`, 2026-12-22, the vco from its extraction and the other cells from their
schematics, estimate. The schematic's figures are those of the datasheet (CI run, schematic,
estimate).

| figure | tt extracted | tt schematic | ss_hot extracted | ss_hot schematic | ff_cold extracted | ff_cold schematic |
|---|---|---|---|---|---|---|
| rj_ps_rms (limit 12) | 5.79 | 6.3 | 8.36 | 9.1 | 3.54 | 4.0 |
| ring share, ps | 4.65 | 4.9 | 6.81 | 7.2 | 2.89 | 3.1 |
| filter resistor share, ps | 2.92 | 3.2 | 4.11 | 4.5 | 1.71 | 1.9 |
| bias generator share, ps | 1.72 | 2.3 | 2.42 | 3.1 | 1.03 | 1.4 |
| pump share, ps | 0.66 | 0.7 | 0.88 | 0.9 | 0.46 | 0.5 |
| ring, free-running, at 1 MHz, dBc/Hz | −93.6 | −93.5 | −92.0 | −91.7 | −95.6 | −95.3 |
| bias generator at vctrl, 32 MHz / 1 MHz, nV/√Hz | 2.66 / 3.23 | 2.8 / 3.9 | 3.51 / 3.68 | 3.6 / 4.3 | 1.99 / 3.16 | 2.1 / 3.9 |
| band, lock vctrl | 3, 0.379 V | 3, 0.407 V | 5, 0.357 V | 5, 0.379 V | 1, 0.373 V | 1, 0.414 V |
| Kvco own / model, GHz/V | 3.40 / 3.50 | 3.69 | 3.37 / 3.45 | 3.61 | 2.84 / 2.91 | 3.17 |
| k_vbn / k_vbp, GHz/V | 0.77 / −2.91 | 1.22 / −2.93 | 0.29 / −3.15 | 0.71 / −3.11 | 0.95 / −2.27 | 1.42 / −2.33 |
| gain_split_error_pct (limit 5) | 0.23 | 0.29 | 0.15 | 0.10 | 0.07 | 0.43 |
| Icp at the lock point own / model, µA | 26.6 / 26.7 | 23.2 | 17.6 / 17.7 | 15.7 | 51.1 / 51.5 | 43.3 |
| f_kicked_mhz / f_forced_mhz | 959.85 / 959.72 | | 960.31 / 959.29 | | 960.05 / 960.27 | |
| vco_mw (ring and generator) | 6.62 | | 5.78 | | 7.99 | |
| ring_mw (ring alone) | | 4.51 | | 4.32 | | 4.58 |
| isf_symmetry_pct | 10.5 | | 11.1 | | 13.8 | |
| CPU, min (model fit included) | 2.8 | | 3.0 | | 2.6 | |

The row is met at every corner, and ss_hot stays the worst. Each share falls on the extraction.
The extracted ring runs slower, so it locks 22 to 41 mV further toward the window's fast end, and
its Kvco there is 7 to 11 % lower. The pump current rises with the lower lock vctrl, which the
generator passes to the pump's bias, and the bench and the model's fit agree on it within 1 %.
The loop gain Icp·Kvco is therefore 5 to 6 % higher. The ring's free-running noise is 0.1 to
0.3 dB below the schematic's, and with the slightly wider loop its share falls by 5 to 7 %. The
filter resistor's share falls with Kvco. The bias generator's share falls most, by a quarter,
because the extracted ring's gain from vbn is a third to three fifths lower while its gain from
vbp stays within 3 %.

Holding vbn and vbp at their mean moves the ring by at most 1.0 MHz (0.11 %, ss_hot), so the gains
and the held noise analyses sit at the lock point. Kicks of 16 fC in place of 8 fC at the ss_hot
lock point changed the impulse sensitivity by 2.3 % rms and 2.8 % of its peak (`python3 -m
benches.jitter.linearity` on the ss_hot run folder, 2026-12-22). After the half-period fold the
n2n kicks differ from the n2p kicks by 10.5 to 13.8 % rms (`isf_symmetry_pct`), against 6.4 to
9.2 % on the first ring's schematic (`doc/notes/jitter-estimate.md`). The vco's power holds the
generator's as well, so it cannot be set against the ring's own 3 mW budget.
