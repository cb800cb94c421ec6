# jitter: the ring's gain from vbn read a third off by a one-sided step

Seen: for review finding V9 the jitter bench now checks that the ring's gains from vbn and vbp,
weighted by the bias generator's own gains, add up to Kvco, −(k_vbn·dvbn/dvctrl + k_vbp·dvbp/dvctrl)
against Kvco from two vco runs 10 mV either side of the lock point. The bench had measured k_vbn and
k_vbp from one step of 5 mV above the lock point's vbn and vbp. From the same transients, a step of
5 mV below gives a k_vbn lower by half, although the combined gain stays within 2.5 % of Kvco either
way (the errors in k_vbn and k_vbp cancel in part).

| corner | k_vbn, step up / down / both, GHz/V | k_vbp, step up / down / both, GHz/V | combined against Kvco, up / down / both |
|---|---|---|---|
| tt | 1.61 / 0.82 / 1.22 | −2.76 / −3.10 / −2.93 | +1.76 / −2.42 / −0.33 % |
| ss_hot | 0.99 / 0.42 / 0.71 | −2.95 / −3.27 / −3.11 | +1.04 / −1.24 / −0.10 % |
| ff_cold | 1.75 / 1.09 / 1.42 | −2.21 / −2.45 / −2.33 | +1.95 / −2.43 / −0.24 % |

Cause: the ring's frequency is strongly curved in vbn alone. At the tt lock point (band 3, vbn
0.561 V, vbp 0.407 V) ring_gain.sp runs at 955.9, 957.4, 960.0, 963.6 and 968.0 MHz for vbn −5,
−2.5, 0, +2.5 and +5 mV, a minimum about 5 mV below the lock point and about 160 GHz/V² of
curvature. Longer runs (40 periods, the first 15 left out) gave the same steps within
0.1 MHz, so the curve is the circuit's and not the measurement's. A one-sided step reads the slope
half a step away from the lock point, which moves k_vbn by a third. The noise is small-signal and
needs the slope at the lock point itself.

Fix: k_vbn and k_vbp from central differences, 5 mV either side (two more transients of 12
periods). Steps of 2.5 mV either side give 1.23 GHz/V at tt, within 1.5 % of the 5 mV figure. The
gain through the generator then lies within 0.4 % of Kvco at all three corners. The bias
generator's jitter share falls to 2.26 ps at tt, 3.06 at ss_hot and 1.40 at ff_cold (2.6, 3.4 and
1.6 ps with the one-sided step in the datasheet's CI run).

Runs: `signoff sim signoff/rollingrate.toml jitter --corner CORNER` at tt, ss_hot and ff_cold,
schematic netlists, 2026-12-21 (an estimate). The one-sided figures are from the same runs'
transients.
